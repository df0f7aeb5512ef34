| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | at most 2.4 | 1.23 | GHz | tt_25c | 0.85 | 1.23 | met |
