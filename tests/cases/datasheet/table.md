| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop bandwidth at every N (model) | 1 to 4 | 1.21 | MHz | slow | 1.21 | 2.46 | met |
| Phase margin at every N (model) | at least 50 | 58.9 | deg | fast | 58.9 | 61.2 | met |
| Supply power at 600 MHz, all eight phases loaded (transistors) | at most 20 | 3.5 | mW | typical | 3.5 | 3.5 | met |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
