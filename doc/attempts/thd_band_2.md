# thd_band attempt 2: P switch bias moved down

Row thd_band at 2 MHz, slow_cold, as in attempt 1 (design: -58.93 dBc).

The gate bias vsp of the buffer's P switch MSWP was lowered by a longer diode MPW, 3/3 um in place
of 3/2 um, on a copy of the buffer. One `hd3_band` run at slow_cold with fsig = 2 MHz, the core
extracted and the other blocks schematic, gave THD -55.57 dBc (HD2 -58.33 dBc, HD3 -71.52 dBc,
HD4 -59.54 dBc). The move is worse, so MPW stays 3/2 um.
