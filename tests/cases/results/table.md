| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output peak-to-peak with inp held | at most 10 | 0.264 | mV | ss_cold cload=1n vhold=0.5 | 1e-09 | 0.264 | met |
| Open-loop gain, heavy range | at least 90 | 107.2 | dB | ff_hot cload=1n heavy=1 | 107.2 | 115.1 | met |
| Input noise at 1 kHz | at most 150 | 359.2 | nV/rtHz | ss_hot | 293.1 | 359.2 | missed |
| Open-loop gain | at least 90 | 107.3 | dB | ff_hot cload=100p | 107.3 | 115.2 | met |
