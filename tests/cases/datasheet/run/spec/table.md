| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense-input differential, both fuse states | at least 50 | 83.579 | mV | ff | 83.579 | 101.82 | met on the schematic |
| Row select to differential within 5 mV of final | at most 15 | 1.3099 | ns | ss temp=-20 | 1.1809 | 1.3099 | met on the schematic |
| Latch input offset, sigma of fixed-seed mismatch samples | at most 8 | 2.6458 | mV | tt, sigma of 3 samples | 2.6458 | 2.6458 | met on the schematic |
| Model against transistors on sense settling time | at most 15 |  | % |  |  |  | not measured |
| Self-checking sequencer bench, failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Power-down release to reset release | at least 50 | 59.614 | ns | ff | 59.614 | 76.025 | met on the schematic |
| Data errors of the column read, every fixed-seed mismatch sample | at most 0 | 0 |  | ff sample 1 | 0 | 0 | met on the schematic |
