| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard written to all 16 words reads back with no bit error | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Largest storage-node move of any half-selected cell, 3 mismatch samples | at most 150 | 59.64 | mV | tt sample 2 | 48.55 | 59.64 | met on the schematic |
| Real-number model against the extracted transistors on read access | at most 15 |  | % |  |  |  | not measured |
| Hold noise margin, least of 3 mismatch samples, both temperature ends | at least 200 | 546.8 | mV | ss_cold temp=85 sample 3 | 546.8 | 595.97 | met on the schematic |
