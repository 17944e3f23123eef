| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|reading - temperature\| at the five readings | at most 3 | 5.5085 | degC | slow_cold vdd=1.8 | 4.3299 | 5.5085 | missed on the schematic |
| 1-sigma of the untrimmed reading at 27 degC | at most 5 | 7 | degC | tt temp=27 vdd=1.8, sigma of 3 samples | 7 | 7 | missed on the schematic |
| smallest count step per degC | at least 0.5 | 0.5217 | LSB/degC | slow_cold | 0.5217 | 0.9333 | met on the schematic |
| reading change per 100 mV of the analog supply | at most 2 | 5.6497 | degC/100mV | slow_cold temp=27 | 4.5819 | 5.6497 | missed on the schematic |
| failed cases of the logic bench | at most 0 | 0 | cases | tt | 0 | 0 | met |
| largest \|model reading - transistor reading\| | at most 1 |  | degC |  |  |  | not measured |
| stale valid errors of the logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
