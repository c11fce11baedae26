| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Alpha margin | at least 0 |  | % | tt | 1.5 | 7.25 | met on the schematic |
