| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (schematic, ring bench) | at most 2.5 | 2.2679 | GHz | ff | 1.9213 | 2.2679 | met on the schematic |
| Least phase margin after trim, with the loop delay (model) | at least 50 | 48.99 | deg | ff | 48.99 | 63.21 | missed on the schematic |
| Least closed-loop bandwidth after trim (model) | at least 16 | 17.04 | MHz | tt | 17.04 | 17.27 | met |
| Largest fractional spur, stretch (model) | at most -40 | -35.54 | dBc | ff | -39.77 | -35.54 | not met |
| Power in lock (schematic, transistors, closed loop) | at most 32 | 0.975 | mW | tt | 0.975 | 0.975 | met |
| Settling run at the slow and fast corners | at most 300 | 1000000 | ns | ss | 1000000 | 1000000 | pending |
| Failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
