| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at trim code 0 (transistors, extracted core) | at most 0.95 | 0.78876 | MHz | ff_hot | 0.62293 | 0.78876 | met on the schematic |
| converter loop phase margin (transistors) | at least 45 | 56.809 | deg | ff_hot | 56.809 | 67.318 | met on the schematic |
| stretch goal for the phase margin | at least 60 | 56.809 | deg | ff_hot | 56.809 | 67.318 | missed on the schematic (stretch) |
| frequency error from comparator mismatch (transistors) | at most 0.1 | 0.05078 | % | tt sample 2 | 0.00207 | 0.05078 | met on the schematic |
| period jitter, an estimate from .noise runs (schematic) | at most 1 | 0.75199 | ns rms | ss_cold | 0.57602 | 0.75199 | met on the schematic |
| average supply current (transistors) | at most 80 | 52.245 | uA | tt | 52.245 | 52.245 | met on the schematic |
| real-number model against the transistors | at most 0.5 |  | % |  |  |  | not measured |
| failed checks in the calibration engine's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst setup slack of the routed calibration engine | at least 0 |  | ns |  |  |  | not measured |
| source-drain voltage of the comparator's tail at the trip (transistors) | at least 0.15 | 0.20358 | V | ss_cold | 0.20358 | 0.73327 | met on the schematic |
