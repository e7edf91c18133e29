# thd_band attempt 1: N switch bias moved

Row thd_band, THD (HD2 to HD5) at 2 MHz, 2.05 Vpp differential, 50 mV input offset, 50 pF, at
most -60 dBc. The channel of commit 7d03e29 reads -58.93 dBc at slow_cold (HD2 -60.57 dBc, HD3
-73.56 dBc), with tt at -60.84 dBc and slow_hot at -61.73 dBc.

The gate bias vsn of the buffer's N switch MSWN was moved both ways on copies of the buffer, by the
length of its diode MNW (1/8 um in the design). Each figure is one `hd3_band` run at slow_cold
with fsig = 2 MHz, the core extracted and the other blocks schematic.

| MNW | THD | HD2 | HD3 | HD5 |
|---|---|---|---|---|
| 1/5 um | -56.02 dBc | -58.20 dBc | -71.09 dBc | -63.86 dBc |
| 1/12 um | -56.73 dBc | -65.98 dBc | -69.88 dBc | -58.19 dBc |

Both moves are worse than the design, so MNW stays 1/8 um.
