# PFD bench comparisons read as redirections

In an ngspice control block, `>` and `<` on a command line are taken as output and input redirection, not as comparisons. The first bench wrote `let registered = up_late > half`, which assigned up_late and wrote a file named half, so the blind time search moved the wrong way and the sign tests passed for the wrong reason. Use `gt` and `lt` in every `let`, `if` and `while` expression of a bench.
