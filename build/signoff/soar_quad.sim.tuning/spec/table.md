| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest core frequency over all bands and DAC codes (transistors) | at most 2 |  | GHz |  |  |  | not measured |
| highest core frequency over all bands and DAC codes (transistors) | at least 2.1 |  | GHz |  |  |  | not measured |
| smallest overlap of adjacent bands that reach into 2.00-2.10 GHz (transistors) | at least 1 |  | MHz |  |  |  | not measured |
