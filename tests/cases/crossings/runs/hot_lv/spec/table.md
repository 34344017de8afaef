| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reset switch on-resistance | at most 5 | 6.2 | kOhm | hot_lv | 6.2 | 6.2 | missed on the schematic |
| Comparator trips at 0.25 count | at least 1 | 1 | decision | hot_lv | 1 | 1 | met on the schematic |
| Branch charge | at most 0.16 | 0.2 | fC | hot_lv | 0.2 | 0.2 | missed on the schematic |
