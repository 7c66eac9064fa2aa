# dustack

dustack is a library of folded source-coupled logic (FSCL) cells for IHP SG13G2 at 3.3 V. Each cell steers a
constant tail current between the two branches of a differential tree, so its supply current stays flat while it
switches. The library serves control logic placed beside sampling circuits, where the current spikes of static CMOS
gates would reach the analog side.

Every logic input and output is a differential pair (A and A_N, Y and Y_N). The cells share a row template of
23 Metal1 tracks (9.66 um) with Metal1 VDD and VSS rails, a VBN line for the NMOS tails and a VBP line for the
PMOS sources, and a ptap guard ring around every NMOS tree. The layouts come from our own generator, which
places and routes each cell on the site and track grid with z3 and proves its width least.

## Cells

| Cell | Function | Ports | Width (sites) |
|---|---|---|---|
| buf_x1 | Y = A | A A_N Y Y_N | 17 |
| buf_x2 | Y = A at twice the current, for heavy loads | A A_N Y Y_N | 29 |
| and2_x1 | Y = A & B (OR and NOR by swapping pairs, `doc/or_from_and.rst`) | A A_N B B_N Y Y_N | 33 |
| and3_x1 | Y = A & B & C | A A_N B B_N C C_N Y Y_N | 47 |
| cmos2fscl | Y = A from a 3.3 V CMOS input | A Y Y_N | 26 |
| fscl2cmos | Y = A to a 3.3 V CMOS output | A A_N Y | 29 |
| tie | Y = 1, Y_N = 0 at the library's levels | Y Y_N | 17 |
| tap | well ties and bias decoupling | | 8 |
| fill_2, fill_3, fill_4 | row fill | | 2, 3, 4 |

Every cell also has VDD, VSS, VBN and VBP. The site is 0.48 um wide.

## Using the library

| Path | Contents |
|---|---|
| `cells/CELL/` | schematic (CDL) and Verilog model of each cell, its specify block written from Liberty |
| `lef/` | LEF abstracts and the site `dustack_site` |
| `lib/` | Liberty of each corner: `dustack_typ_3p30V_27C.lib`, `dustack_slow_3p00V_125C.lib`, `dustack_fast_3p60V_m40C.lib` |
| `doc/datasheets/` | one-page datasheet of each characterised cell |
| `template/dustack.toml` | the row template that the generator reads |
| `generator/` | the layout generator (C++17, z3) and its unit tests |
| `checks/template/` | the template check, which holds every built cell to the row template |
| `checks/solver/` | the solver check, which holds the generator's records to a CP-SAT model of each cell |
| `checks/wiring/` | the wiring capacitance of each differential pair, from the extracted netlists |
| `checks/paths/` | the path check, which holds OpenSTA on the committed Liberty to ngspice chains of the extracted cells |
| `char/` | the characteriser, which writes Liberty and the specify blocks, and the datasheet generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `benches/` | the sign-off benches and their post scripts, and the sizing and review-case runs |
| `block/` | the first block: a two-bit comparator, its OpenROAD flow (`make block`) and the GDS merge |
| `doc/` | the template, the sizing, the generator, the characterisation, the benches, the block and the design review notes |

GDS views are rebuilt from source and never committed: `make gds` writes them to `build/gds/`. The committed LEF,
Liberty and Verilog views are refreshed from the built ones by `make lef` and `make lib`, and the datasheets from
the last sign-off run by `make datasheet`; signoff's rebuilt check holds the committed views to the built ones.

## Building and testing

Two commands build the library and test it, on a fresh machine too:

    make
    make check

`make` builds the library into `build/`: it runs the set-up first when a Debian package or the Python
environment in `.venv` is missing, then builds the generator, every cell's GDS and LEF, the extraction and the
characterisation. `make check` runs the unit tests, builds whatever `make` would, runs the template, solver and
path checks, builds the block, prints the open items and runs the sign-off, and each of its steps prints
its time. It is the test command, and `.ci/run` calls it. `make setup` runs the set-up
alone.

The build needs these tools on the machine: `signoff`, ngspice, Magic, Netgen, KLayout, OpenROAD and Icarus
Verilog, and the IHP SG13G2 kit under `PDK_ROOT`.

## Sign-off

`signoff run signoff/dustack.toml` is the library's sign-off. Only its last line `SIGNOFF PASS` signs the library
off. `SIGNOFF OPEN` means that everything which failed is listed in `signoff/pending`, which `make check` prints.
No release is cut while that list holds a row.
