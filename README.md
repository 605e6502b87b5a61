# Snavel

Snavel is a 2.5 GHz LC VCO for the core-clock PLL of an inference accelerator, in IHP SG13G2 with
sg13_lv devices only. A cross-coupled NMOS pair at a 2.5 mA tail (3.0 mA in the lowest band) drives
a tank whose capacitance is temperature compensated. The head-to-tail PMOS varactor is AC-coupled to
the tank and biased from a divider that follows the PMOS's own drift with temperature, so it holds
its capacitance at every VT, and a fixed PMOS held in strong inversion loses capacitance as the die
heats, against a coil whose loss pulls the frequency down. Four overlapping sub-bands, selected by
two bit pins, and a tuning voltage of 0.1 to 1.1 V cover 2.3 to 2.7 GHz, with the frequency falling
as VT rises. A differential source follower drives the PLL's prescaler, two CML divide-by-2
stages and a converter to CMOS on their own supply VDDP, which give DIV4 for the PLL's counter.

```
             VDD
              |
        coil centre tap            lumped coil, 2 x 1 nH, Q 10 at 2.5 GHz (not drawn)
        TP ---+--- TN              tank nodes, DC at VDD
        |            |
        +- varactor -+--- VT       head-to-tail PMOS pairs behind cap_cmim, common node from VT,
        |            |             coupled nodes at 14.3 % of VDD rising 0.84 mV/K, precharged
        +- bank -----+--- B0 B1    strong-inversion PMOS, cap_cmim, 2 switched bits
        +- pair -----+             cross-coupled NMOS, gates wired across in vco
        |     |      |
        |     S (tail node)
        |     |
        |   tail <--- IREF, B0 B1  cascoded mirror, rppd/cap_cmim filter, 10:1 (12:1 at code 3)
        |     |  \--- VB --------> buffer current sinks (3:1 each)
        +-- buffer --+--> OUTP OUTN
                            |
                       prescaler           CML /2, CML /2, CML to CMOS, on VDDP (schematic)
                            |
                            +--> DIV4      f/4, CMOS, to the PLL's /M counter
```

## Results

Every figure is from `signoff run signoff/snavel.toml` on the extracted core (pair, varactor,
bank, tail and buffer drawn by `layout/core.py` and extracted by Magic with capacitance only; the
coil and the wires between the blocks as models, the prescaler as a schematic), at the corners tt (1.2 V, 27 C),
ss_hot (1.08 V, 105 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), and from `signoff run
signoff/crossings.toml` at the passive crossings ss_bcs and ff_wcs (1.2 V, 27 C, resistors and
capacitors bcs or wcs) and at ff_hot_low (fast devices, 1.08 V, 105 C, bcs). The worst figure over those corners is given with its corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Frequency at the nominal setting | 2.3 to 2.7 GHz | 2.414 GHz at tt, 2.388 to 2.441 GHz over the corners | every corner |
| Buffer output after a 1 ns supply step, differential peak from 50 ns | at least 200 mV | 278.4 mV | ss_hot |
| Same, 30 fixed mismatch seeds | at least 180 mV | 274.6 mV (265.4 mV on the schematic) | ss_hot |
| Tank swing, single-ended, any band | at most 300 mV | 281.9 mV | ff_cold |
| Largest MOS gate or drain voltage | at most 1.65 V | 1.542 V | ff_cold |
| Same, from a band change on, code 3 and 1 to code 0 at VT 0.1 V, bits ramped over 10 ns (project's own row) | at most 1.65 V | 1.559 V (1.599 V at ss_cold_high, `signoff sim benches/crossings.toml band_change`, as `make crossings` runs it) | ff_cold |
| Lowest frequency | at most 2.3 GHz | 2.212 GHz (2.233 GHz at ss_bcs) | ff_cold |
| Highest frequency | at least 2.7 GHz | 2.762 GHz (2.741 GHz at ff_wcs) | tt |
| Sub-band overlap | at least 1 MHz | 98.6 MHz | ss_hot |
| Frequency TC at 2.5 GHz, 0 to 105 C, 1.2 V | at most 40 ppm/C | 21.4 ppm/C (20.0 ppm/C at ff_wcs) | ff_cold |
| Phase noise at 1 MHz (Leeson estimate and varactor-bias FM) | at most -110 dBc/Hz | -112.6 dBc/Hz | ss_hot |
| Supply power, reference included | at most 9.6 mW | 5.70 mW | tt |
| Tail filter time constant | at most 5 ns | 3.70 ns | ss_hot |
| Model frequency against transistors, VT between the fitted points | at most 0.5 % | 0.264 % | ff_cold |
| Tuning monotonic, eight VT points (project's own row) | every step falls | 2.85 MHz smallest fall (2.75 MHz at ss_bcs) | ss_hot |
| TC of the nominal code at VT 0.35, 0.6 and 0.85 V (project's own row) | at most 40 ppm/C | 13.8 ppm/C at tt; 27.7 ppm/C at ff_wcs | tt, every crossing |
| Band order of the fitted model, smallest fall from one code to the next (project's own row) | at least 0 | 83.4 MHz | tt |
| Start-up at every code with VT 0.1 and 1.1 V, smallest buffer peak from 50 ns (project's own row) | at least 200 mV | 235.5 mV (231.1 mV at ff_hot_low) | ss_hot |
| Same, latest start (project's own row) | at most 50 ns | 24.1 ns (21.6 ns at ff_hot_low) | ss_hot |
| Hold overlap of adjacent bands, pump window VT 0.2 V to VDD less 0.18 V, 0 to 105 C (project's own row) | at least 15 MHz | 28.2 MHz (46.9 MHz at ff_hot_low in `make hold`) | ss_hot |
| Union of the hold ranges, lowest and highest (project's own rows) | at most 2.295 GHz, at least 2.705 GHz | 2.220 GHz at ff_cold, 2.756 GHz at tt (2.264 GHz at ss_bcs, 2.733 GHz at ff_wcs in `make hold`) | every corner |
| Prescaler divides by 4, whole VCO at both ends of its range and alone at 2.05 and 2.9 GHz from 100 mV (project's own row, prescaler schematic) | at most 1000 ppm | 111.3 ppm | ss_hot |
| Prescaler's smallest dividing input at 2.9 GHz (project's own row) | at most 100 mV | 63.2 mV | ss_hot |
| Prescaler power from VDDP (project's own row) | at most 2.5 mW | 0.99 mW | tt |
| DIV4 duty cycle (project's own rows) | 45 to 55 % | 50.8 to 51.9 % | every corner |
| DIV4 slowest 10 to 90 % edge into a flop (project's own row) | at most 150 ps | 48.8 ps | ss_hot |

The drawn cells, each signed off by its own configuration (`signoff run signoff/CELL.toml`: DRC,
LVS, extraction and one row of the block alone, extracted, at tt, ss_hot and ff_cold):

| Cell | Area | Wiring capacitance | Row of the block alone | Worst |
|---|---|---|---|---|
| pair | 509 um2 | 103.5 fF | gm of each device at 1.25 mA, at least 15.7 mS | 17.1 mS at ss_hot |
| tail | 2681 um2 | 346.3 fF | tail current at code 2, 2.425 to 2.575 mA | 2.508 to 2.532 mA |
| bank | 6251 um2 | 360.9 fF | Q a side with both bits on, at least 40 at tt | 47.3 |
| varactor | 33603 um2 | 1284.0 fF | smallest Q a side over VT, at least 40 | 907 at ss_hot |
| buffer | 1102 um2 | 80.5 fF | differential gain at 2.9 GHz into the prescaler's first stage, at least 0.75 | 0.820 at ss_hot; LVS open (below) |

The buffer's LVS is open: signoff cannot read the kit's isolbox in the schematic, so its match of
the simulated extraction stands in (reason in `signoff/pending`), and `signoff run
signoff/buffer.toml` ends in SIGNOFF OPEN. The prescaler is not drawn yet, so its rows are
judged on its schematic driven by the extracted VCO, and the VCO's rows carry its first stage (or
in `startup` the whole prescaler) as the buffer's load.

The stretch TC of 15 ppm/C is met at tt (2.5 ppm/C) but not at ss_hot or ff_cold (17.1 and
21.4 ppm/C). The stretch phase noise of -118 dBc/Hz is missed at every corner (-112.6 dBc/Hz at
ss_hot). The same tank with a single PMOS varactor and no tracking bias gives 66.6 ppm/C at tt. The hold rows are judged at tt, ss_hot and ff_cold, since ss_cold shares ss_hot's
process, passives and supply and the bench sets every temperature itself. The figures above are
from `make test` on a clean clone with an empty HOME, the `make hold` figures from its record
`doc/hold.txt` (made before the buffer was drawn and the prescaler replaced its earlier load).
The records of `make tc-corners`, `make tuning-gain` and `make model` (its card
`tests/cases/model_tt.mod` and its plots) were made on the present core. Those of `make supply`,
`make iref-tc`, `make divider` and `make crossings` in `doc/` were made on the core before the band
plan for the pump window and were not run again, so the datasheet's figures taken from them
describe that core. Every open item, with its reason, is in `signoff/pending`, and `make test`
prints it.

The datasheet (`doc/datasheet.rst`, section "What the VCO needs from the PLL") gives what the rows
do not judge and your PLL must allow for, all on the extracted core: at 1 MHz at most 7.2 nV/rtHz
of supply noise and 10 uV of ripple, because the pushing above the coupled nodes' 36 to 57 kHz
bias corner is about +200 MHz/V against +9 MHz/V at DC at tt, and a 22 us wait before a band
search after a slow supply ramp (both `make supply`), IREF drifting by -1800 to +6500 ppm/K at
most (`make iref-tc`), a tuning gain of -28.5 to -457.8 MHz/V (`make tuning-gain`), and edges of
10 ns or slower on B0 and B1 (`band_change` bench).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| VT | input | tuning voltage, 0.1 to 1.1 V, draws no DC current; the frequency falls as VT rises |
| B0, B1 | input | band bits, logic levels at VDD or VSS (code = 2 B1 + B0, code 3 is the lowest band), each changed with an edge of 10 ns or slower, under which no MOS exceeds 1.65 V while the band changes (1.599 V at worst, at ss_cold_high; a 100 ps edge gives 1.777 V there; `band_change` bench, extracted core, datasheet section "Band changes") |
| IREF | input | 250 uA reference current sunk into the IP |
| OUTP, OUTN | output | buffered differential output, about 0.6 V DC, to the prescaler |
| VDDP | supply | the prescaler's 1.2 V (1.08 to 1.32 V), from which it biases itself |
| DIV4 | output | the output divided by 4, CMOS on VDDP, for the PLL's `/M` counter |

## Using it

You need the tools below on the PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: runs every bench at every corner, checks the drawn cells and judges the rows |
| ngspice 45 | every simulation, with the kit's OSDI models |
| OpenVAF | compiles the Verilog-A model (`model/snavel_vco.va`) for ngspice |
| KLayout | draws the core with the kit's PCells (`make layout`), and runs the kit's DRC under `signoff` |
| Magic and Netgen | extraction and LVS under `signoff`, and the buffer's extraction (`layout/extract.py`, Magic alone) |
| Python 3 with its `venv` module | the measurement routine in `meas/`, the command benches and their tests |
| GNU Make 4.3 or later | the targets below |

You need nothing else prepared. The first `make sim` or `make test` in a fresh clone builds the
Python environment in `build/venv` with the pinned numpy, pytest and matplotlib of
`requirements.txt` (pip fetches them, so the first run needs access to the package index), draws
the cells and extracts them, which takes about two minutes. Later runs reuse all three until
`requirements.txt`, `layout/core.py` or a cell's netlist changes, and `make clean` removes them.

`make layout` draws the pair, varactor, bank, tail and buffer into `build/layout/`, and `make
extract` extracts each with Magic (capacitance only) and merges its fingers into multi-finger
devices for the whole-VCO benches. Magic has no isolbox device and `signoff extract` refuses a
cell that holds one, so the buffer is extracted by `layout/extract.py`, which runs Magic on the
flattened cell and adds the schematic's two isolboxes. `make sim` simulates the whole VCO at the typical corner and prints its
frequency (`f_ghz`), the buffer's smallest differential peak (`vbuf_mv`) and the tank's
(`vtank_mv`), the start-up time and the supply power. `make test` runs the routine's and the
model fit's tests and `make check-model`, extracts the core, prints the open items and then runs, all at once, `signoff run` on each drawn
cell's configuration (DRC, LVS, extraction and one row of the block alone), on
`signoff/crossings.toml` (the project's own rows at the passive crossings and at ff_hot_low) and on
`signoff/snavel.toml` (every row of the specification on the extracted core), and the
mismatch row's 30 samples on the schematic. The last line is the verdict of the specification's
configuration, and only `SIGNOFF PASS` is signed off. On 8 cores, `.ci/run` (which calls `make test`) took
43.5 minutes (04:46 to 05:29, nothing else running) on a clean clone with an empty HOME, the Python environment and extraction included, over the 30 minutes that CI aims at (39.2 minutes before the band change bench was added and the crossings' rows were given the drawn buffer). The prescaler's first stage as the buffer's load in every bench and the whole prescaler in `startup` cost about a fifth more CPU than the earlier divider input pair did, and sharing the tuning, hold and model runs in one bench is the step left to win it back. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

The Verilog-A model `model/snavel_vco.va` is fitted by the `model` bench from extracted core
runs at each corner. `make model` runs that bench at tt, keeps its card as
`tests/cases/model_tt.mod` and plots the model against the transistors. `make check-model`
compiles the model with OpenVAF and checks it against its own equation at every code, three VT
and three temperatures. The datasheet's section on the model says how you load it in ngspice.

Longer runs are make targets whose results are recorded in `doc/`: `make mc` runs 200 mismatch
samples of the start-up bench at ss_hot on the schematic at one setting (`MC_SETTING`, by default
code 1 with VT 1.1 V, the smallest peak of the `startup_settings` bench), `make prescaler-sense`
records the prescaler's smallest dividing input from 1.6 to 3.6 GHz at tt, ss_hot and ff_cold and
plots it, `make crossings` runs every bench that
judges a row, the drawn blocks' own benches included, at the crossings of the ranges (slow
devices with the smallest cap_cmim, fast with the largest, fast and hot at 1.08 V, slow and cold
at 1.32 V), `make supply` runs the TC at 1.08 and 1.32 V and the DC pushing at tt and then the
fast pushing, the supply noise and ripple that the VCO can take and the settling after slow supply
ramps at tt, ss_hot and ff_cold (`benches/integrator.toml`), `make iref-tc` runs the TC with the
reference current drifting with temperature, `make tuning-gain` records the tuning gain of every
code against VT at the four corners and at 1.08 V, `make divider` reads the varactor's tracking
divider as drawn and in the schematic, `make cv`
maps the PMOS capacitance, `make plots` draws the datasheet's curves from the last sign-off run
and `make layout-plots` the pictures of the drawn cells.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one block a file: `coil`, `pair`, `varactor`, `bank`, `tail`, `buffer`, `prescaler` (with its first stage, `prescaler_front`, as the buffer's load), and `vco` (with `vco_core`) |
| `benches/` | ngspice decks (the drawn blocks' `pair_gm`, `tail_iout`, `bank_q` and `varactor_q` among them), the `tc` command bench (with `tc_single` and `tc_window`), the `model` command bench (`model_fit.py`), their shared powered runs (`runs.py`), the `prescaler` command bench, the PMOS C-V map and the scripts of `make mc` and `make supply` |
| `meas/` | the measurement routine (frequency, cycle peaks, start-up time, power, box TC, Leeson) and the prescaler's division, duty and edges (`divider.py`) |
| `model/` | the Verilog-A model and its least-squares fit (`fit.py`) |
| `tests/` | the routine's and the fit's tests, `check_model.py` (`make check-model`), their inputs in `tests/cases/`, and the planted faults in `tests/faults/` (a cross-coupling slip in the pair, crossed band bits at the bank, a missing via in the pair's layout, and a temperature step in kelvin in the model) |
| `layout/` | `core.py`, which draws the five cells, `extract.py`, which extracts the buffer, `merge.py`, which merges the extracted fingers, and `plot.py` for the cell pictures |
| `signoff/` | `snavel.toml`, the locked `snavel.limits.toml`, `crossings.toml` for the passive crossings and ff_hot_low, one configuration for each drawn cell, and `pending` |
| `doc/` | the datasheet, the design review, design notes and plots |

The datasheet is `doc/datasheet.rst`, and the design review table is `doc/design_review.rst`.
