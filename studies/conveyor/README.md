# Conveyor study

These scripts simulate the conveyor that the sizing package writes to cells/conveyor.spice, at the five corners of the specification and at two crossings, fast transistors at 125 C and 2.97 V and slow ones at -40 C and 3.63 V. They use their own decks, not the block's sign-off benches, and behavioural sources only where a deck measures (ideal supplies, loads, current injection, the loop break).

Run them from this folder with the project's Python. Each deck runs in its own folder under /tmp/conveyor-study (or `CONVEYOR_RUNS`), with one ngspice thread and at most two runs at a time.

| Run | Command | What it prints |
|---|---|---|
| corners | `../../.venv/bin/python run.py corners` | every row at every corner and crossing: R_x to 6 and 18 MHz, the DC gain error, the lag at 18 MHz, the phase margin by double injection and with the loop opened by 1 MH and 1 F, the number of unity crossings, the complex alpha error, the offset, the VDD current and the output pair's current |
| devices | `../../.venv/bin/python run.py devices` | every device of the bias and of the XP loop with its size, drain current, gm and saturation margin at tt |
| headroom | `../../.venv/bin/python run.py headroom` | the three devices closest to leaving saturation at each corner |
| range | `../../.venv/bin/python run.py range` | how far X follows Y1 within 1 %, whether X stays monotonic from 0 V to VDD, and how far Y1 = Y2 moves X over AGND plus or minus 0.5 V |
| variants | `../../.venv/bin/python variants.py NAME[,NAME] [--corners ...]` | the corners run for a design alternative: without the bias bypass, without the gate bridge, other Cc, 2.1 kohm degeneration, compensation into the fold as well, other NMOS cascodes |

harness.py holds the decks. The phase margin by double injection uses T = i2/(i1 v2 - i2^2) - 1, which holds when the receiving side is a gate that draws no DC current. The opened-loop deck matches the block's loop bench: it opens the XP loop at its pair-3 gate beside a closed XN loop on the same bias, so it also sees the coupling through the shared bias.
