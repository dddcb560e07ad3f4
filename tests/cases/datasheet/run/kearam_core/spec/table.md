| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write 0 and 1 and read them back through the extracted core, every cell of the data column, at 100 MHz | at most 0 | 0 | bits | tt | 0 | 0 | met |
