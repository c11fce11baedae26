| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Alpha margin | at least 0 | 1.5 | % | tt | 1.5 | 7.25 | met on the schematic |
| Beta error | at most 20 | 9.5 | ps | tt | 2.25 | 9.5 | met |
| Alpha margin at -40 C | at least 0 | 3.125 | % | ss_hot temp=-40 | 3.125 | 3.125 | met on the schematic |
| Power at 800 MHz | at most 12 | 5 | mW | tt | 5 | 5 | met |
