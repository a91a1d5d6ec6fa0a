| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power, all taps at code 63, 100 MHz trigger | at most 50 | 29.609 | mW | tt | 29.609 | 29.609 | met on the schematic |
| Pulse width at half maximum, code 63, typical corner | at most 180 | 156.54 | ps | tt | 156.54 | 156.54 | met on the schematic (stretch) |
| Peak amplitude against its best-fit line over every code from 4 to 63, model | at most 2 | 0.63 | % FS | tt | 0.56 | 0.63 | met on the schematic |
