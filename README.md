# COPSE

COPSE (Constrained Optimum Pulse-SNR Estimator) sizes a wideband CMOS LNA for an
impulse UWB receiver and proves the sizing on laid-out IHP SG13G2 cells. Detection
of a pulse is set by the SNR of its matched filter, so the noise figure that COPSE
sizes against weights each frequency by the energy spectrum W(f) of the received
pulse, a doublet with sigma = 0.1592 ns over 0.8 to 2.8 GHz:

    NF_mfb = 10 log10( integral W(f) df / integral W(f)/F(f) df )

The figure follows "Low-Noise Amplifier Design for Ultrawideband Radio", Section II-D.
The first block is a 1.2 V LNA with shunt resistive feedback, a shunt cap_cmim at
the gate, a 50 ohm follower test output and mirror bias. It is a current-reuse core (an NMOS input with a PMOS on the same
current and an NMOS cascode) whose branches are mirrored from IREF, and a super
source follower. Its series inductor is off-chip.

## 1 Set-up and use

Two commands do all the set-up on a fresh machine. Both create the virtual
environment in `.venv` on first use and install the package with pip.

| command | what it does |
|---|---|
| `make signoff` | the main job: builds every netlist and layout from source, then runs `signoff run signoff/lna.toml` |
| `make test` | runs the tests |

`.ci/run` does both, as CI does, and prints the open items at the end.

The Python packages numpy, scipy, optuna, jinja2 and klayout are all installed
from PyPI. The machine must provide the following tools.

| tool | use |
|---|---|
| signoff | the project's sign-off: the kit's DRC and LVS, extraction, benches on the extracted netlists, faults |
| KLayout | the tiler, with the kit's SG13_dev PCells |
| ngspice, Magic, netgen | simulation, extraction and LVS, called by signoff |
| IHP SG13G2 kit | under `$PDK_ROOT` (default `/opt/pdk`) |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, the one list of what is not met
yet. No release is cut while it holds a row.

## 2 Commands

The `copse` command reads files and writes files, so each step can be rerun alone.

| command | state | what it does |
|---|---|---|
| `copse build [CELL ...]` | built | writes `build/cells/CELL.spice` (netlister), `build/cells/CELL.gds` and `CELL.ports.json` (tiler) of the central cells and of every device cell of the block, and `build/benches/offchip.spice`, all from `specs/uwb_rx.toml` |
| `copse verify` | built | runs `signoff run signoff/lna.toml` unchanged |
| `copse extract` | built | device tables per corner in `build/extract/`, the model fit, four second-route checks and the induced gate noise decision |
| `copse bound` | built | the optimum-network NF of eq. (24) over the pulse spectrum and over the band, its rho sweep and the optimum network |
| `copse fit` | built | the series-L shunt-C network, its gap to the bound and the S11 that its La allows |
| `copse size ATTEMPT` | built for the topology attempts | a search (optuna, fixed seed, trials by count) over the sizes that `specs/attempts.toml` names for one candidate, with ngspice in the loop at tt, ss_hot, ff_cold and fast-hot 1.32 V; every margin of the sizing is a hard constraint, and the objective is IIP3 at ss_hot or the worst NF_mfb |

`copse size` runs the benches op, sp and noise at each condition and the ip3
bench at ss_hot with only its lowest pair at the higher level. Each trial has
its own run folders, and `--jobs N` runs N trials at once. The trials go to
`build/size/ATTEMPT/trials.csv`, and the best point is printed with its figures.
The sizing against NF_mfb started from the fit, and the spot and flat
objectives, are not built yet (open item copse:size).

`make extract` runs `copse extract --device sg13_lv_nmos --L 0.13u --corners
cornerMOSlv` at every corner of the specification table. It needs ngspice and
PDK_ROOT, takes about two seconds, and exits with status 1 when a second-route
check misses its limit. CI runs only its quick form (`--quick`, one corner)
through the tests. The tables it writes feed the bound and the fit:

    copse bound --pulse doublet --sigma 0.1592n --rs 50 --power 3m --corner ss_hot
    copse fit --net seriesL-shuntC --power 3m --corner ss_hot

When the table of the corner is missing from `build/extract`, bound and fit run
`copse extract` at that corner first, say so on one line and write the table
there. A failed extraction stops them with its own message and writes no table.

The datasheets in doc/ (device extraction, induced gate noise study,
optimum-network bound, series-L shunt-C fit) hold their results.

## 3 Cells and block

The block lna is the held current-reuse core with a super source follower
(candidate lna_ssf_held_damped, the best point of the search ssf_held_wide with
its feedback block and PMOS gate resistor changed for stability under the band),
written by the netlister from the sizes in `specs/uwb_rx.toml` (ports RFIN, OUT,
IREF, VDD, VSS). The spec holds every candidate of the topology study and the
best point of each search, and its key `block.lna` chooses the one written as
`build/cells/lna.spice`; `copse build --block NAME` writes another. A candidate
may carry its own La and IREF, which go into `build/benches/offchip.spice`. The
spec is checked before anything is written, so a garbled spec writes nothing.

Every device of the block is drawn and signed off as a cell of its own before the
block is assembled. The cells are planned from the block's netlist
(copse/cells.py), so the schematic that the netlister writes for each cell and the
layout that the tiler draws come from one set of numbers, listed in
`build/cells/cells.json`. A transistor array is folded into rows of at most 40
fingers, each row with a dummy finger at both ends. An rppd over 20 um long is
written and drawn as equal segments in series (xrf and xrg stay single), with a
dummy segment each side. A capacitor over 75 um a side is split into equal square
units. Devices that share a model, finger, length, gate, source and bulk (the
mirrors xmnd with xmn2 and xmq0 with xmp1) share one cell, side by side. The top
plate of every cap_cmim faces the node that tolerates the least capacitance. The
cells are named after their instances (lna_xm1 to lna_xr4), and doc/cells.rst
lists each with its size, area and extracted wiring. The block itself has a
schematic and benches, and no layout yet.

| cell | kind | ports | size |
|---|---|---|---|
| lna | held current-reuse core, super source follower | RFIN OUT IREF VDD VSS | 4.4 mA at tt, IREF 200 uA |
| lna_m1 | unit-finger sg13_lv_nmos array, gate ring, one dummy finger a side, ptap ring | D G S VSS | 40 fingers of 5 um, L = 0.13 um |
| lna_cm | cap_cmim unit array | TOP BOT | 2 x 2 units of 5 x 5 um |
| lna_rf | rppd string with bar 0, a dummy segment each side, ptap ring | A B VSS | 2 segments of 2 x 1.4 um |
| lna_x... | one cell for each device or mirror of lna | the nets of its terminals | as in lna |

`make wiring` (after `make cells`) extracts the five signal arrays and prints
their wiring capacitance per finger by two routes, the sum of the extracted
capacitors and an .ac run against the split schematic, each at the array's own
operating point at tt, beside the goal of half of lna_m1's wiring.

The benches under `benches/` (op, sp, noise, ip3, p1db) are plain ngspice decks
that signoff runs at every corner, with post scripts that call `copse.measure`.
The off-chip network of every bench (La and its loss, DC blocks, pads, ports,
IREF) comes from the spec's `[offchip]` table through `build/benches/offchip.spice`.
Two schematic runs stay outside CI:

| command | what it does |
|---|---|
| `make margins` | saturation margin of every device with the -35 dBm two-tone peak, at every corner |
| `make settle` | the two-tone settle (20, 40, 80 ns) and step (1, 2, 4 ps) at ss_hot |
| `make study CANDIDATE=NAME` | every bench of one candidate at the five corners and the three crossings, with the study benches (margins, lowband from 0.1 to 100 MHz, contributions, split, gains, start-up), into `build/study/NAME.txt` |

The datasheets "Core block and its benches" and "Topology study" hold the results.

## 4 Repository

| path | contents |
|---|---|
| copse/ | the package: spec loader, netlister and templates, tiler (copse/layout), device extraction, the gate noise decision, pulses, the bound, the fit and the measurement code (copse/measure) |
| specs/uwb_rx.toml | design inputs and cell sizes; no limit is restated here |
| benches/ | ngspice decks of the block and their post scripts |
| signoff/ | lna.toml, study.toml (schematic-only study benches), the locked specification table and the open items |
| tests/ | pytest; cases/ for inputs written here, fixtures/ for files taken from elsewhere, faults/ for planted bugs |
| doc/ | design review, timing and study reports |
| benchmarks/ | timings that gate nothing, such as one eq. (24) evaluation against one ngspice run |

Neither GDS nor extraction output is committed.
