# pilot-skew

pilot-skew characterises standard cells of the sky130 and IHP sg13g2 kits from the project's own ngspice runs and writes Liberty that OpenSTA and Yosys read. It is being built towards joint delay and leakage statistics, where a reliability engineer asks for the yield Y = P(D <= D0, P <= P0) of a cell rather than two separate sigmas, with LVF `ocv_sigma` tables in the written library.

This release characterises the nominal corner of the five named cells (nand3_1, nor2_1, a21oi_1, mux2_1 and xor2_1) and of inv_1 and buf_1 in both kits, maps a small design with each written library, and audits what each kit's statistical sections really vary. The Monte Carlo, the joint models, Y, the response surface and LVF are not built yet, and each stands as a row in `signoff/pending`.

## Set-up and use

You need the process kits under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on your PATH, GNU make and Python 3.11. Two commands do the rest on a fresh machine:

    make          # characterise the cells, write build/liberty/KIT_CORNER.lib and map the adder
    make test     # the test suite (pytest)

Both create a virtual environment in `.venv` with the pinned packages of `requirements.txt` the first time. `PILOT_SKEW_WORKERS` sets the number of parallel ngspice runs (default: one a core).

| Command | Result |
|---|---|
| `make kit` | pruned sky130 device models in `build/models/`, and the variation audit in `build/KIT/audit.json` |
| `make nominal` | `build/KIT/tt/nominal.json` with every table, capacitance and leakage state |
| `make liberty` | `build/liberty/sky130hd_tt.lib` and `build/liberty/sg13g2_tt.lib` |
| `make paths` (the default) | the 4-bit adder mapped and timed with each library, `build/KIT/paths/mapping.json` |
| `make rebuild REBUILD="nand3_1"` | reruns only the named cells, keeps the others of the last build, and writes the libraries again |
| `make samples` | copies the built libraries over the committed ones in `liberty/` |
| `make signoff` | `signoff run` for both kits |
| `make report` | `reports/nominal.md` and `reports/variation_audit.md` from the build and the last `signoff run` |

The stages are also subcommands of `python -m pilot_skew.cli` (`kit`, `nominal`, `liberty`, `paths`), each taking `--kit` once or more and `--cells`. `python -m pilot_skew.benchmark threads` and `python -m pilot_skew.benchmark parse` repeat the timing figures below.

## Kits and cells

| Kit | Library | Corner | Device models |
|---|---|---|---|
| sky130hd | sky130_fd_sc_hd | tt, 25 C, 1.8 V | `libs.tech/combined/sky130.lib.spice`, pruned to nfet_01v8 and pfet_01v8_hvt |
| sg13g2 | sg13g2_stdcell | typical, 25 C, 1.2 V | `libs.tech/ngspice/models/cornerMOSlv.lib` with the kit's `.spiceinit` |

Each cell is read from the kit's own SPICE netlist. Its pins, its logic function (by switch-level evaluation of the transistors) and its arcs all come from that netlist. Every sensitising side state, found by the Boolean difference, becomes its own timing arc with `when` and `sdf_cond`. a21oi_1 B1 therefore has three arcs, mux2_1 S has two of opposite sense, and xor2_1 has a positive and a negative arc from each input. The device models are the ones that `signoff` simulates with.

The CI profile (`make ci`) and the main job (`make`) cover the same seven cells in both kits in this release.

## Measurement

The input is a straight ramp whose 20 to 80 % time is the index slew. Delay runs from 50 % of the input to 50 % of the output, and slew from 20 % to 80 % of the output. The load is an ideal capacitor. Each arc is one deck that runs every grid point and both edges in a `.control` loop, changing the load with `alter`. The transient's largest step follows the expected output edge of each point, because a buffer's output stays sharp under a slow input ramp. With a step tied to the ramp, `signoff run signoff/sky130hd.toml` found sky130 buf_1's fall slew 14 % off at a 733 ps input slew.

The index is geometric over each kit's range, 10 slews by 10 loads:

| Kit | Slew | Load |
|---|---|---|
| sky130hd | 10 ps to 1.5 ns | 0.5 fF to 260 fF |
| sg13g2 | 18.6 ps to 2.5 ns | 1 fF to 300 fF |

With an 8 by 8 index the worst between-points error in `signoff` was 3.5 % of the 5 % allowed for sg13g2 inv_1. On the 10 by 10 index every cell but one stays under 3 % (`reports/nominal.md`). The exception is sky130 nor2_1, whose B fall delay misses by 4.69 % (5.46 ps) between grid points, inside the bound but with little margin.

Leakage is the power of every source (supplies and inputs) at an operating point of each input state, with gmin at 1e-17 S and abstol at 1e-19 A in that operating point only. At ngspice's default gmin the sky130 nand3_1 would show the gmin current (a few pA) rather than its 33 fA. Internal energy is the supply energy of an edge less leakage and, on a rising output, the load's CV2. Pin capacitance is the input charge over the swing at the middle slew and the smallest load.

## Running ngspice

Every job runs `ngspice -b` in a folder of its own under `build/run/`, holding its deck and a `.spiceinit`. For IHP jobs that file holds the kit's own `.spiceinit` lines, and for every job it ends with `set num_threads=1`. ngspice takes its OpenMP thread count from that variable, which defaults to two and ignores OMP_NUM_THREADS, and two threads spin in libgomp without changing a single value. OMP_NUM_THREADS=1 and OMP_WAIT_POLICY=passive stay in every job's environment for any other OpenMP code.

`python -m pilot_skew.benchmark threads` times the nominal inv_1 deck of each kit (200 transients) with two threads and with one, alternating three times in one run so that the machine's load falls on both alike. It times the deck alone, and then eight copies at once as the flow runs them. On source revision 2488159 it gave these medians on this eight-core machine, which was shared with a test run during the sky130 rows, and every measured value was identical between the two thread counts:

| Kit | Alone, two threads | Alone, one thread | Ratio | Eight at once, two threads | Eight at once, one thread | Ratio |
|---|---|---|---|---|---|---|
| sky130hd | 9.9 s | 2.9 s | 3.4 | 14.1 s | 5.1 s | 2.8 |
| sg13g2 | 14.9 s | 6.7 s | 2.2 | 15.3 s | 6.9 s | 2.2 |

`python -m pilot_skew.benchmark parse` times the sky130 nand3_1 leakage deck with one thread. On the same revision its median was 0.13 s with the pruned models and 5.2 s with the combined library, with identical values. The pruned copy gives the same `.measure` results to every printed digit as the combined library, which a test repeats on a seeded mismatch deck of each of the seven cells.

On source revision 5b742ac, with eight workers, the `kit` stage (pruning and the variation audit) took 40 s of wall time and 3.7 core-minutes, and the `nominal` stage took 94 s and 9.0 core-minutes for the seven cells of both kits. A clean clone of source revision 22c7965 passed `.ci/run` in 229 s of wall time and 16 core-minutes on the same machine with an empty HOME, tests, both stages, the mapping and both `signoff run`s included.

## Variation audit

The `kit` stage runs probe decks of each kit's statistical sections (sky130 `tt_mm` and `mc`, IHP `mos_tt_mismatch` and `mos_tt_stat`) from the kit's own library files under 16 fixed seeds. Each deck places every cell once and prints the instance and model parameters of every transistor with `show` and `showmod`. A parameter is listed as varied only when its printed value moves between seeds. `reports/variation_audit.md` gives what was varied and what was not, with the sigma measured for each draw and the run that made it, and `tests/test_audit.py` checks the listing of each kit against two fresh seeds.

The audit found that sky130's `mc` section draws `lint` and `wint` afresh for every transistor rather than once a sample, because the random term of `sw_polycd` and `sw_activecd` lies outside the braces of its `.param` line and is evaluated again in every model card. The process mode and its derived variables are still to be built on that finding (see `signoff/pending`).

## Mapping

`make paths` maps `tests/cases/adder4.v`, a 4-bit ripple adder, with each written library (`synth`, then `abc -liberty`) and times the mapped netlist in OpenSTA with the same library. Any Yosys or OpenSTA warning, an unmapped internal cell or a cell outside the library fails the step. `reports/nominal.md` gives the count of each cell used. ABC picks only inv_1, nor2_1, a21oi_1 and xor2_1 for this adder, so the mapped design does not use nand3_1, mux2_1 or buf_1.

## Sign-off

`signoff` is a tool this project needs. It reads the written Liberty in OpenSTA and Yosys, runs its own ngspice on and between grid points, and compares the tables with the kit's shipped ones. Only a run whose last line is SIGNOFF PASS is signed off. The configurations are `signoff/sky130hd.toml` and `signoff/sg13g2.toml`, each including the specification's locked limits (`signoff/*.limits.toml`: 5 % or 2 ps against ngspice, 25 % median against the kit's plain tables). Open items stand in `signoff/pending`, and CI prints that list and fails when a row of an accuracy check stands there.

Each configuration plants the fault `length_doubled` (`tests/faults/length_doubled.patch`), in which the netlist reader doubles the length of the NMOS whose gate is A in nand3_1. Its build reruns only nand3_1 with `make rebuild`, and the `arcs` check must fail on it.

The measured figures of the last run are in `reports/nominal.md`, which names the run that made them.

Checks of our own stand beside it where signoff compares only roughly or not at all:

| Figure | Second computation | Bound |
|---|---|---|
| leakage per state | the same states at a tenth of the gmin | 2 % |
| internal energy, rise and fall | a hand-written inverter deck integrating the supply current, and the load's CV2 | 1 % of CV2 |
| pruned device models | the kit's combined library on a seeded mismatch deck | identical digits |
| sense of the xor2_1 arcs | the final output level of a rising A with B low and with B high | opposite rails |
| mapped adder | Yosys and OpenSTA logs of each library | no warning |
| audited delvto sigma | the kit's mismatch formula by hand, for sky130 nfet_01v8 at 0.65/0.15 um and IHP NMOS at 0.74/0.13 um | 30 % |

## CI

`.ci/run` installs the apt packages and the virtual environment, runs `make test`, runs `make ci`, runs `signoff run` on both configurations, prints `signoff/pending`, and fails when any of these fails. It needs nothing from the home folder.

## Packages

Python 3.11 with numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, lmfit 1.3.4, matplotlib 3.11.2, pytest 9.2.0 and Jinja2 3.1.6. scipy 1.17.1 is the newest release served for Python 3.11 (1.18 needs 3.12).
