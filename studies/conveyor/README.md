# Conveyor study

These scripts simulate the conveyor that the sizing package writes to cells/conveyor.spice, at the five corners of the specification and at two crossings, fast transistors at 125 C and 2.97 V and slow ones at -40 C and 3.63 V. They use their own decks, not the block's sign-off benches, and ideal sources only where a deck measures: supplies, loads, current injection, the loop break, and the capacitance added at X for the open-load check.

Run them from this folder with the project's Python. Each deck runs in its own folder under /tmp/conveyor-study (or `CONVEYOR_RUNS`), with one ngspice thread and at most two runs at a time.

| Run | Command | What it prints |
|---|---|---|
| corners | `../../.venv/bin/python run.py corners` | every row at every corner and crossing: R_x to 6 and 18 MHz, the DC gain error, the lag at 18 MHz, the phase margin by double injection and with the loop opened by 1 MH and 1 F, the number of unity crossings, the complex alpha error, the offset, the VDD current, the output pair's current, and the gain and phase margin with X at 22.1 kohm and unloaded with 60 fF more at X |
| stability | `../../.venv/bin/python run.py stability` | the gain and phase margin with X at 22.1 kohm and unloaded, with 0, 30 and 60 fF more at X |
| section | `../../.venv/bin/python run.py section` | the conveyor with the triode R_M and 10 pF: OUT/IN at tt, and a 10 mV step at IN at every corner with VC at AGND + 1.06 V, AGND + 1.25 V and VDD |
| devices | `../../.venv/bin/python run.py devices` | every device of the bias and of the XP loop with its size, drain current, gm and saturation margin at tt |
| headroom | `../../.venv/bin/python run.py headroom` | the three devices closest to leaving saturation at each corner and crossing |
| range | `../../.venv/bin/python run.py range` | how far X follows Y1 within 1 %, whether X stays monotonic from 0 V to VDD, and how far Y1 = Y2 moves X over AGND plus or minus 0.5 V |
| variants | `../../.venv/bin/python variants.py NAME[,NAME] [--corners ...]` | the corners run for one change to the sized cell: no bias bypass, no gate bridge, Cc through a triode device, compensation into the fold as well, other Cc, 3 kohm degeneration, other mirrors |

harness.py holds the decks. The phase margin by double injection uses T = i2/(i1 v2 - i2^2) - 1, which holds when the receiving side is a gate that draws no DC current. The opened-loop deck matches the block's loop bench: it opens the XP loop at its pair-3 gate beside a closed XN loop on the same bias, so it also sees the coupling through the shared bias.
