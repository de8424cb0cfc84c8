# santile

santile is a Python library of analog layout primitives for the IHP SG13G2 process
(1.2 V sg13_lv devices), and of the blocks built from them. Each primitive is a function of
its sizes that draws a KLayout cell from the kit's SG13_dev PCells, beside an xschem
schematic and symbol drawn apart from the layout, so that LVS compares two independent
views. The first block is IDAC6, a 6-bit binary-weighted PMOS current-steering DAC of
64 uA full scale into 5 kOhm and 1 pF. The second, R2R6, a 6-bit R-2R voltage DAC with an output
buffer into the same load, has its buffer built so far.

What is built so far:

| Cell | What it is |
|---|---|
| idac6_unit | one site of the IDAC6 array (source M1 0.7/3.0 um over cascode M2 2.1/0.3 um) inside its own ntap and ptap rings |
| idac6_array | the IDAC6 unit-current-source array: bits 0 to 5 (1 to 32 units) and the reference unit on 4 by 16 active sites in common centroid, inside a ring of dummy sites and ntap and ptap rings |
| current_mirror_1x4 | PMOS 1:4 current mirror, units 0.8/6 um interdigitated as D B B A B B D, in ntap and ptap rings |
| cascoded_mirror_1x4 | the same mirror with a 2.1/0.3 um cascode under every unit, gates on VBC |
| matched_pair_n | NMOS pair of two 5.2/0.5 um units a device, cross-coupled with dummies, in a ptap ring |
| idac6_bias | the IDAC6 bias: an rppd serpentine (0.5 um wide, 16 legs of 18.2 um) from VBP to the IREF pin, whose voltage is VBC, in a ptap ring |
| idac6_switches | the six PMOS switch pairs of IDAC6, bit k being 2^k unit switches (4/0.13 um) a side, in an ntap ring inside a ptap ring |
| idac6_drivers | the six IDAC6 switch drivers, D<k> to GP<k> and GN<k> through cross-coupled NORs whose gates cross near VSS, NMOS in a ptap ring and PMOS in an NWell with an ntap ring |
| idac6 | the IDAC6 macro: the array over the switch pairs and the drivers, the bias beside them, VDD, VSS and D0 to D5 on the lower edge and IREF, OUTP and OUTN on the right (186.35 by 75.74 um) |
| r2r6_buffer | the R2R6 output buffer: a PMOS-input folded cascode with a cascoded PMOS load mirror, a PMOS common-source output stage and a MIM Miller capacitor with an rppd nulling resistor, biased from the 1 uA IREF sink inside the cell; every PMOS in one NWell tied by an ntap ring, and one ptap ring round all as the cell's only substrate tie; IREF, INP and INN on the upper edge, OUT on the lower (67.73 by 35.56 um) |

The guard ring primitive is signed off around the devices of these cells. The lone ring cells
guard_ring_ptap and guard_ring_ntap are still built, and `make rings` checks them with the
project's own ring check, because a ring without a device gives LVS nothing to compare.

The unit sizes come from the sizing study, which judges a grid of sizes in circuit at every
corner and crossing with the single-transistor expressions of santile/analysis/expressions.py
and operating points from ngspice (santile/analysis/spice.py, santile/analysis/sizing.py).
`make sizing WORKERS=6` runs it (11 minutes with six workers at 9b157d2) and writes
doc/sizing_study.rst; doc/unit_sizing.rst gives the choice and its reasons. The primitives are
placed by santile/layout/place.py and routed by santile/layout/route.py; doc/primitives.rst is
their datasheet, doc/primitive_sizing.rst sizes their units (`python3 doc/primitive_sizing.py`, under a minute) and doc/placement.rst gives their
gradient figures (`python3 doc/placement.py`). doc/unit_array.rst is the datasheet of the
array and doc/array_gradient.rst gives its systematic DNL and INL under gradients, each with the
command that writes it. doc/bias.rst is the bias study (`python3 doc/bias_study.py`, under a
minute), which chose the resistor bias over a replica branch by the least margins of M1 and M2;
benches/bias.sp measures those margins with the macro's own bias on the extracted cells, and
doc/bias_switches.rst is the datasheet of the bias and the switch pairs. doc/drivers.rst gives the
drivers, the targets of their rows and the figures of the driver bench (benches/drivers.sp,
typed out by benches/drivers_deck.py and read by benches/drivers_post.py). doc/handover.rst
studies the switch pair's handover, the dip of X and the pair current on every edge, with the
candidates that were tried and their figures at every corner; `python3 doc/handover.py
--workers 7`, run after a sign-off has left the extracted cells in build/signoff/idac6/netlists,
writes its tables and one record an attempt in doc/handover/ (16 minutes on seven cores, at 5d71f2c). xschem/idac6.sch is
the macro's schematic from its cells' symbols, and santile/idac6/macro.py draws its layout.
doc/idac6.rst is the macro's datasheet; `python3 doc/idac6_plots.py` (which needs matplotlib, not part of CI) draws its plots and its table of every row from a sign-off run. The static bench (benches/static.sp, read by
benches/static_post.py) sweeps every code in one DC sweep; doc/static_speed.rst records a faster
sweep that was tried and dropped. The start-up bench (benches/startup.sp, read by
benches/startup_post.py, described in doc/startup.rst) ramps VDD and a kit-mirror reference sink
from zero in both orders. The sine bench (benches/sine.sp, typed out by benches/sine_deck.py and
read by benches/sine_post.py, described in doc/sine.rst) plays 256 codes of a full-scale sine at
20 MS/s and prints, at tt, the SFDR of the whole output waveform over 0 to 10 MHz and the average
supply current. The settle bench (benches/settle.sp, read by benches/settle_post.py,
described in doc/settle.rst) steps the code from 31 to 32 and back at the D pins and prints the
settling time of OUTP, the MSB's gate crossing and the glitch charge of each edge.
doc/buffer.rst is the R2R6 buffer study: the folded cascode against current-mirror OTAs at
schematic level over every corner and 40 offset samples (`python3 doc/buffer.py --workers 4`,
under two minutes), then the changes that the extracted cell needed, with the compensation
attempts of doc/buffer_attempts.rst and their records in doc/buffer/ (`python3
doc/buffer_attempts.py --workers 4`, about a minute, after a sign-off run of signoff/r2r6.toml).
The buffer bench (benches/buffer.sp, read by benches/buffer_post.py) breaks the loop for the
phase margin at the loads of codes 0 and 63 and steps a follower for the bandwidth, slew rate and
settling; benches/buffer_offset.sp gives the follower's offset from operating points alone for
the 40 mismatch samples.
santile/rules/latchup.py and santile/rules/wide_space.py are the project's own measurements of
the latch-up and wide-metal spacing rules; `make rules` runs them on every built cell before the
sign-off, and doc/primitives.rst gives each cell's figures. doc/design_review.rst lists the findings of the
plan's reviews with what covers each. The parts of the specification that are not built or not
met stand in signoff/pending.

## Package

The Python package is layered, lowest first, and no layer imports one above it; a block imports
the layers below it and never another block (tests/test_layers.py holds both).

| Layer | Modules |
|---|---|
| santile/ (ground) | kit (the kit's layers and rule values), geometry (boxes on the grid), errors |
| santile/measure/ | waveforms (ngspice tables, band exit, crossings), static (endpoint DNL and INL, worst code), edges (driver edges), settle, startup, spectrum (SFDR), amplifier (loop gain and phase margin, closed-loop bandwidth, settling, overshoot and slew rate), datasheet and pages (tables of the doc pages); block facts such as the bit count, load and band are arguments |
| santile/layout/ | draw, devices, rings (ring plan and drawing), route, place, primitives |
| santile/analysis/ | expressions, spice, sizing, matching, gradient |
| santile/rules/ | the own layout checks: latchup, wide_space, ring (the lone ring cells), and loader, which reads a built cell |
| santile/idac6/ | one module a cell (array, bias, switches, drivers, macro), the IDAC6 studies (bias_study, array_gradient) and benches, the IDAC6 facts that the bench posts pass to measure |
| santile/r2r6/ | the unit sizes shared by the R2R6 cells, one module a cell (buffer: its device table and layout), and benches, the R2R6 facts that the bench posts pass to measure |

santile/build.py, run inside KLayout, draws every cell of the library.

## Set-up

Two commands, from the repository's root:

    make signoff    # builds every layout and netlist, runs the own checks and the sign-off
    make test       # writes the netlists the tests read, and runs the tests

Each installs what it uses where this Python lacks it: the package with its modules (klayout
and numpy) and, for the tests, pytest. `bash .ci/run` checks the system tools, installs the
Debian packages it needs, and runs both commands.

The sign-off is `signoff run` on each configuration in signoff/: signoff/idac6.toml and
signoff/r2r6.toml, which `make signoff` runs one after the other. Each run's last line is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list; it is not a sign-off.

## What the machine must have

| Tool | Used for |
|---|---|
| KLayout 0.30, run as `klayout -zz -r` | drawing the layouts with the kit's PCells |
| xschem | netlisting the schematics, with the kit's xschemrc |
| ngspice 45 | the benches and the hand-calculation decks |
| Magic and Netgen | extraction and LVS inside the sign-off |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | PCells, layers, rules, models, symbols |
| `signoff` | the project's sign-off command |
| Python 3.11 or newer with pip, GNU make 4.3 or newer, patch | the package, the build and the planted faults |

The Python package needs `klayout` (the KLayout module from PyPI) and `numpy`, which pip
installs with it; the tests need `pytest`.

## CI time

One whole `bash .ci/run` on a clean clone, with an empty HOME and on two cores
(`taskset -c 0,1`), took 32 min 34 s at commit 34133ce, with both configurations: 125 s of tests;
for idac6, 1340 s of spec rows and 380 s of planted faults; for r2r6, 55 s of spec rows (the
buffer bench at nine corners and the offset bench's 40 samples), 36 s of planted faults and
17 s of drc, lvs and pex; the rest for the install, the build, the own rule checks and idac6's
drc, lvs and pex. Another CI run shared the machine on its other six cores for the first half of
that time. The previous figure, idac6 alone, was 29 min 41 s at commit f58f134. The static bench
is most of it: 49 DC sweeps of the IDAC6 macro (nine corners and 40 mismatch samples) in the spec
rows, and nine more under the halved-MSB fault. The plan's budget for r2r6 is 12 minutes once all
its benches run; today its buffer takes under 2 minutes. It is to be timed again before each
change that adds a bench; the budget is 60 minutes. The sizing studies (`make sizing`,
doc/primitive_sizing.py, doc/placement.py, doc/array_gradient.py, doc/bias_study.py), the buffer
study and its attempts (doc/buffer.py, doc/buffer_attempts.py), the array datasheet
(doc/unit_array.py) and the IDAC6 datasheet's plots (doc/idac6_plots.py) are not part of CI.
