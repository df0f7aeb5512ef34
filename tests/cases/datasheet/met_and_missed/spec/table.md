| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency, lowest band (ring bench) | at most 2.4 | 1.92 | GHz | ff_m40c | 0.85 | 1.92 | met |
| Random jitter at 4.0 GHz, 10 kHz to 125 MHz (model estimate) | at most 3.5 | 0.442 | ps | ss_125c | 0.265 | 0.442 | met |
| Random jitter at 4.0 GHz, stretch goal (model estimate) | at most 2.5 | 0.442 | ps | ss_125c | 0.265 | 0.442 | met (stretch) |
| Reference spur at 4.0 GHz at the calibrated trim (transistor loop, last 20 reference cycles) | at most -35 | -31.1 | dBc | ff_m40c | -32.2 | -31.1 | missed |
| Tracking bandwidth, with injection off and on (model) | at least 1, at most 6 | 2.56 | MHz | ss_125c | 2.56 | 4.56 | met |
| Power at 4.0 GHz (transistor loop) | at most 12 | 1.61 | mW | tt_25c | 1.61 | 1.61 | met |
| Setup slack of the logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
