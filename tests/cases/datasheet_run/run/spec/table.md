| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, every corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| inner eye at the slow corner (transistors) | at least 40 | 190 | mVppd | ss | 190 | 190 | met on the schematic |
| inner eye at the slow corner, wires doubled (transistors) | at least 40 | 170 | mVppd | ss wscale=2 | 170 | 170 | met on the schematic |
| CTLE boost at the highest code (transistors) | at least 11 | 12.3 | dB | ss | 12.3 | 14.5 | met on the schematic |
| data-latch offset, worst of the seeds (transistors) | at most 12 | 21 | mV | ss | 19 | 21 | missed on the schematic |
| jitter tolerance, worst over frequency (model estimate) | at least 0.3 | 0.45 | UIpp | ff | 0.45 | 0.6 | met on the schematic |
| the lossy channel flagged (logic) | at least 1 | 1 | flag | tt | 1 | 1 | met |
| routing violations (flow) | at most 0 |  | violations |  |  |  | not measured |
| PRBS7 errors at 20 Gb/s (transistors) | at most 0 | 0 | bits | tt gbps=20 | 0 | 0 | met on the schematic (stretch) |
| CTLE boost at the highest code, wires \| doubled (transistors) | at least 11 | 11.1 | dB | ss wscale=2 | 11.1 | 11.1 | met on the schematic |
