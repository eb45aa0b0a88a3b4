| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PAM symbols decoded wrong from the output, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PAM symbols decoded wrong from the output | at most 0 | 1 |  | ff | 0 | 1 | missed on the schematic |
| Centre frequency of the one-monocycle high pulse at the trimmed code | at least 3.4, at most 4.6 | 3.7 | GHz | ss | 3.7 | 4.1 | met on the schematic |
| Ring start \| codes 0 and 31 | at most 100 | 4 | ns | tt | 2 | 4 | met on the schematic |
| Model against transistors, centre frequency of the one-monocycle high pulse | at most 5 |  | % |  |  |  | not measured |
| High-level amplitude, stretch goal | at least 120 | 150 | mV | tt | 150 | 250 | met on the schematic (stretch) |
