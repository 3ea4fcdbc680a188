# Converter delay read from start-up edges

The first fit run reported a converter delay of 2484 ps instead of about 150 ps. It paired the second rising crossing of the divider output with the second rising edge of fb, but the divider output crosses zero several times in its first 0.3 ns while the chain settles, so the pairing slipped by a period. The fit deck now takes the first divider crossing after 3 ns and the first fb edge after that crossing.
