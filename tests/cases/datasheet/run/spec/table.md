| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest output frequency reached over bands and control voltage (schematic, delay-line bench) | at least 4 | 4.445 | GHz | ss | 4.445 | 5.544 | met on the schematic |
| Closed-loop bandwidth at 1x pump current (model) | at least 5, at most 15 | 6.649 | MHz | ss | 6.649 | 10 | met on the schematic |
| Worst quadrature spacing error at the output pins, untrimmed, over the fixed-seed mismatch run (schematic, delay-line bench) | at most 3 | 4.93 | ps | ss | 4.93 | 4.93 | missed on the schematic |
| Integrated random jitter 10 kHz to 200 MHz, narrow mode, estimated from impulse sensitivity and device noise (model) | at most 3 |  | ps |  |  |  | not measured |
| Peaking of the reference-to-output jitter transfer, reported (model) | no limit | 1.11 | dB | tt | 0.76 | 1.11 | measured on the schematic (stretch) |
| Supply power of every analog block in lock at 3.2 GHz (schematic, transistor loop run) | at most 12 | 0.9649 | mW | tt | 0.9649 | 0.9649 | met on the schematic |
| Power of the routed logic at 400 MHz, reported (layout of the logic) | no limit |  | mW |  |  |  | not measured (stretch) |
| Delay cell output swing (schematic, dcell bench) | at least 0.6 | 0.6436 | V | ss | 0.6436 | 0.6849 | met on the schematic |
| Worst pump current change over the operating window (schematic, cpump bench) | at most 10 | 6.237 | % | ss | 5.457 | 6.237 | met on the schematic |
