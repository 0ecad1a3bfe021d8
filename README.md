# Lastail STSCL clock library for SKY130

Lastail builds a clock-generation macro for SKY130 from its own subthreshold source-coupled logic
(STSCL) slices. Every slice is drawn by a Magic Tcl procedure from a rule table, has a CDL
schematic written apart from the layout, and abuts its neighbours in one row of fixed height. The
first release holds the replica bias slice `stscl_bias`, the buffer and delay slice `stscl_buf`,
their first array `stscl_dly4` (the bias slice and four buffers), the D latch `stscl_latch` and
the divide-by-two `stscl_div2` (two latches of drive 1). `stscl_buf`, `stscl_latch` and
`stscl_div2` have Liberty at the tt and ss corners and Verilog models with specify blocks.

The library is specified at the tt and ss corners at 25 C, for a supply of 0.3 to 0.5 V and IBIAS
of 0.1 to 1 nA (1 nA nominal). It is not held elsewhere. At ff an IBIAS of 0.1 nA cannot be set,
and at the skewed corners the bias does not hold the tail current at IBIAS. Away from 25 C neither
the tail current nor the swing is held, and at -40 C and 0.3 V the divider chain fails.

## 1 Commands

Two commands do all of the set-up, each creating the Python 3.11 environment that it needs in
`.venv`.

| command     | what it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | builds every view (GDS and LEF from `layout/`, netlists from `signoff extract`, Liberty from the characteriser, Verilog from the Liberty), runs the DRC of `stscl_dly4` with kit cells against its edges and of two abutted `stscl_div2`, and runs `signoff run signoff/stscl.toml` |
| `make test` | runs the unit tests in `tests/`                                               |

`make lef-update` copies the freshly built LEF files into `lef/`, and `make lib-update` copies
the freshly characterised Liberty files into `lib/` and writes the Verilog models in `verilog/`
from them. All three views are committed and compared with every rebuild. `.ci/run` installs what it uses, runs `make test` and `make`, prints
`signoff/pending`, and fails unless sign-off ends in SIGNOFF PASS or SIGNOFF OPEN.

## 2 Tools

The project needs the tools below on the PATH, and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`).

| tool      | use                                                  |
|-----------|------------------------------------------------------|
| `signoff` | the project's sign-off (drawn checks, benches, views) |
| Magic     | layout generation, GDS and LEF                        |
| ngspice   | benches and characterisation                          |
| KLayout   | the kit's DRC deck for the abutment check             |
| Netgen    | LVS, run by `signoff`                                 |
| Icarus Verilog | the divider model's simulation in the unit tests |
| Python 3.11, Tcl 8.6, GNU Make | scripts and build                    |

Only a last line of SIGNOFF PASS from `signoff run signoff/stscl.toml` is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending`, which holds every figure not yet met
and every row, cell and fault of the specification not built yet.

## 3 Layout

| folder      | holds                                                                |
|-------------|----------------------------------------------------------------------|
| `layout/`   | rule table, painters, slice frame, one procedure per cell, build driver, abutment DRC |
| `cells/`    | CDL schematics, one per cell                                         |
| `lef/`      | committed LEF abstracts, rebuilt and compared on every run           |
| `char/`     | characteriser: ngspice runs of the extracted cell in its bias fixture, measurement, Liberty writer |
| `lib/`      | committed Liberty, one file per corner, rebuilt and compared on every run |
| `verilog/`  | Verilog models with specify blocks and their generator (`generate.py`)   |
| `benches/`  | ngspice decks and scripts that sign-off runs as benches (tail current, chain swing, replica bias, bias loop gain, delay, divider clock, divider chain, latch setup and hold) |
| `analysis/` | studies (device sweep, mismatch regression, sizing, bias start-up, VP window, bias branch currents), the butterfly noise-margin bench and one-point cross-checks of the delay, bias, loop, divider, divider chain and latch setup and hold benches |
| `signoff/`  | `stscl.toml`, the locked `stscl.limits.toml`, and `pending`          |
| `tests/`    | unit tests; `tests/cases` holds own inputs, `tests/fixtures` files taken from elsewhere, `tests/faults` the planted faults as patches |
| `doc/`      | slice frame (`slice_frame.rst`), device study (`device_study.rst`), sizing (`sizing.rst`), characterisation (`characterisation.rst`), delay study (`delay_study.rst`), the replica bias (`bias.rst`) and the design review table (`design_review.rst`) |
