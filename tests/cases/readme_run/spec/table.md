| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failing lines of the column bench | at most 0 | 1 |  | tt pixel_mu=3 | 0 | 1 | missed on the schematic |
| Self-checking sequencer bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| residual | at least -0.4, at most 0.4 |  | nA |  |  |  | not measured |
