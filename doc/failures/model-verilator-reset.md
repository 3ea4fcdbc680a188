# Loop model reset never reached the clk125 domain

In the first nominal run of `pllmodel --nominal rows`, each band-search trial took 72 clk125 cycles instead of 144, and SEARCH read 0 after reset where the register resets to window 1 and settle 1. The model held rst_n low from time zero. Verilator starts every flip-flop at zero and has no unknown state, so rst_n and the synchronised ref_rst_n never had a falling edge, and the clk125 domain never saw its reset because clk125 is stopped while ref_rst_n is low. Those registers started at zero instead of their reset values. The model now runs ref for 20 ns with rst_n high before it asserts rst_n, so the reset arrives as an edge, and SEARCH then reads 5 and the trials take 144 cycles.
