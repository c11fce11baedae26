| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Alpha margin | at least 0 | 1.5 | % | tt | 1.5 | 7.25 | met on the schematic |
Beta error at most 20 9.5 ps
