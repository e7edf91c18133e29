# thd_band attempt 3: P switch bias moved up

Row thd_band at 2 MHz, slow_cold, as in attempt 1 (design: -58.93 dBc, tt -60.84 dBc).

The gate bias vsp of the buffer's P switch MSWP was raised by a wider diode MPW on copies of the
buffer. Each figure is one `hd3_band` run with fsig = 2 MHz, the core extracted and the other
blocks schematic.

| MPW | Corner | THD | HD2 | HD3 |
|---|---|---|---|---|
| 5/2 um | slow_cold | -60.23 dBc | -62.70 dBc | -75.92 dBc |
| 5/2 um | tt | -59.66 dBc | -64.43 dBc | -66.13 dBc |
| 5/2 um | slow_hot | -57.52 dBc | -67.32 dBc | -62.03 dBc |
| 7/2 um | slow_cold | -59.71 dBc | -63.79 dBc | -74.80 dBc |
| 7/2 um | tt | -59.27 dBc | -63.79 dBc | -66.67 dBc |

At 5/2 um slow_cold meets the row, but tt misses it and HD3 at slow_hot (-62.0 dBc) misses the
hd3_band_edge row. At 7/2 um both slow_cold and tt miss. MPW stays 3/2 um, so the row misses only at
slow_cold.
