# W buffer study

These scripts simulate the W buffer that the sizing package writes to cells/wbuffer.spice, at the five corners of the specification and at four crossings: fast transistors at 125 C and 2.97 V and slow ones at -40 C and 3.63 V, each with cap_wcs and res_wcs and with cap_bcs and res_bcs. They use their own decks, not the block's sign-off benches, and ideal sources only where a deck measures: supplies, the ZN drive, the 10 uA reference, loads, current injection, the loop break and the capacitance added at the follower gates.

Run them from this folder with the project's Python. Each deck runs in its own folder under /tmp/wbuffer-study (or `WBUFFER_RUNS`), with one ngspice thread and at most two runs at a time.

| Run | Command | What it prints |
|---|---|---|
| corners | `../../.venv/bin/python run.py corners` | every row at every corner and crossing: the smallest and largest \|OUT/ZN\| with no load and 5 pF, the lag at 5 MHz, the largest \|Zout\| to 10 MHz, the VDD current, the overshoot of a 100 mV step with 5 pF, the phase margin with the loop opened at the feedback gate by 1 GH and 1 F, the number of unity crossings, \|OUT - ZN\| 1 us after ZN leaves either rail, the offset, the DC follow range and the capacitance that ZN sees at 5 MHz |
| devices | `../../.venv/bin/python run.py devices` | every device with its size, drain current, gm and saturation margin at tt, and the internal node voltages |
| headroom | `../../.venv/bin/python run.py headroom` | the three devices closest to leaving saturation at each corner and crossing, with ZN at AGND and at AGND plus or minus 0.25 V |
| follow | `../../.venv/bin/python run.py follow` | the range of ZN - AGND over which \|OUT - ZN\| stays within 10 mV at DC |
| variants | `../../.venv/bin/python run.py variants` | the quick rows at ss_hot, ff_cold and ff_hot for the sized cell and one change at a time: no bridge, a 0.4 pF bridge, 1.30 pF and 1.50 pF from ZN to GN, the tail 6 uA smaller and larger, and 25 fF more at each follower gate |
| capacitance | `../../.venv/bin/python run.py capacitance` | the quick rows at the same corners with 0, 25, 50 and 100 fF more at each follower gate, as layout will add |

harness.py holds the decks. The quick rows leave out the start-up and the follow range. crossings.toml adds to the block's configuration the two passive corners that its corners do not pair with ff and ss, so that `signoff sim` can run the sign-off benches at all four crossings (W buffer report, Crossings).
