| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 5 MHz, trim code 0, shortest and longest delay | at least 1 | 2.3834 | dB | ff code=7 | 2.3834 | 3.2043 | met on the schematic |
| Tap gain after the trim search on test-mode readings (model) | at least 0.7, at most 1.3 | 0.888 | dB | ff | 0.888 | 1.015 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
