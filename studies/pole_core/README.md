# Pole core f0 preview

This script runs a pole core netlist inside the sizing package's stand-in network (a behavioural DD-DXCCII and an ideal W buffer, Sizing of the tuning network, R_M and f0 at every corner) at the five corners of the specification, at VC_MIN, at each corner's VC for 5 MHz and at VC = VDD. It is a preview of acceptance row A1, not a signed-off figure.

Run it from this folder with the project's Python. Each deck runs in its own folder under /tmp/pole-core/preview (or `POLE_CORE_RUNS`), with one ngspice thread and at most two runs at a time.

| Run | Command | What it prints |
|---|---|---|
| schematic | `../../.venv/bin/python run.py` | the table below for cells/pole_core.spice |
| extracted | `../../.venv/bin/python run.py --netlist ../../build/extracted/pole_core.spice` | the same for the netlist that `signoff extract signoff/allpass.toml pole_core` writes |

For every corner the script takes C between IN and ZN from the netlist under that corner's model header, with IN driven and every other port held (benches/extracted_c.py), and judges C at tt against the sizes file and the hand calculation. For every setting it takes V(XP), V(XN), V(VC), V(IN) and V(ZN) from the network's .op, then R_M as the inverse of the small-signal conductance between XP and XN of the same netlist with every port held at those voltages, and f0 from the network's .ac where the phase of OUT/IN falls through +90 degrees. It prints f0 against 2/(2 pi R_M C) and fails when any error exceeds 10 % or C misses its 2 % agreement at tt.
