| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband gain | at least 39, at most 41 | 39.5 | dB | ss vcm=0.7 | 39.5 | 40.2 | met on the schematic |
| gain_stretch | at least 39.9 | 39.5 | dB | ss vcm=0.7 | 39.5 | 40.2 | missed on the schematic (stretch) |
| peaking \| in band | at most 0.5 | 2.1 | dB | tt | 0.4 | 2.1 | missed on the schematic |
| err | at most 20 |  | mV |  |  |  | not measured |
