# pilot-skew

pilot-skew characterises standard cells of the sky130 and IHP sg13g2 kits from the project's own ngspice runs and writes Liberty that OpenSTA and Yosys read. It is being built towards joint delay and leakage statistics, where a reliability engineer asks for the yield Y = P(D <= D0, P <= P0) of a cell rather than two separate sigmas, with LVF `ocv_sigma` tables in the written library.

This release characterises the nominal corner of inv_1, buf_1 and nand3_1 in both kits. The Monte Carlo, the joint models, Y, the response surface, LVF and the other named cells are not built yet, and each stands as a row in `signoff/pending`.

## Set-up and use

You need the process kits under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on your PATH, GNU make and Python 3.11. Two commands do the rest on a fresh machine:

    make          # characterise the cells and write build/liberty/KIT_CORNER.lib
    make test     # the test suite (pytest)

Both create a virtual environment in `.venv` with the pinned packages of `requirements.txt` the first time. `PILOT_SKEW_WORKERS` sets the number of parallel ngspice runs (default: one a core). Every ngspice run has OMP_NUM_THREADS=1 and OMP_WAIT_POLICY=passive, because parallel runs of this ngspice build otherwise spin in libgomp.

| Command | Result |
|---|---|
| `make kit` | pruned sky130 device models in `build/models/` |
| `make nominal` | `build/KIT/tt/nominal.json` with every table, capacitance and leakage state |
| `make liberty` (the default) | `build/liberty/sky130hd_tt.lib` and `build/liberty/sg13g2_tt.lib` |
| `make samples` | copies the built libraries over the committed ones in `liberty/` |
| `make signoff` | `signoff run` for both kits |
| `make report` | `reports/nominal.md` from the build and the last `signoff run` |

The stages are also subcommands of `python -m pilot_skew.cli` (`kit`, `nominal`, `liberty`), each taking `--kit` once or more.

## Kits and cells

| Kit | Library | Corner | Device models |
|---|---|---|---|
| sky130hd | sky130_fd_sc_hd | tt, 25 C, 1.8 V | `libs.tech/combined/sky130.lib.spice`, pruned to nfet_01v8 and pfet_01v8_hvt |
| sg13g2 | sg13g2_stdcell | typical, 25 C, 1.2 V | `libs.tech/ngspice/models/cornerMOSlv.lib` with the kit's `.spiceinit` |

Each cell is read from the kit's own SPICE netlist. Its pins, its logic function (by switch-level evaluation of the transistors) and its arcs (one timing arc for every sensitising side state, found by the Boolean difference) all come from that netlist. The device models are the ones that `signoff` simulates with. The pruned sky130 copy gives the same `.measure` results to every printed digit as the combined library (tested on a seeded mismatch deck of every cell characterised here) and parses in 0.14 s where the combined library takes 4.7 s (one nand3_1 deck on this machine).

The CI profile (`make ci`) and the main job (`make`) cover the same three cells in both kits in this release.

## Measurement

The input is a straight ramp whose 20 to 80 % time is the index slew. Delay runs from 50 % of the input to 50 % of the output, and slew from 20 % to 80 % of the output. The load is an ideal capacitor. Each arc is one deck that runs every grid point and both edges in a `.control` loop, changing the load with `alter`. The transient's largest step follows the expected output edge of each point, because a buffer's output stays sharp under a slow input ramp. With a step tied to the ramp, `signoff run signoff/sky130hd.toml` found sky130 buf_1's fall slew 14 % off at a 733 ps input slew.

The index is geometric over each kit's range, 10 slews by 10 loads:

| Kit | Slew | Load |
|---|---|---|
| sky130hd | 10 ps to 1.5 ns | 0.5 fF to 260 fF |
| sg13g2 | 18.6 ps to 2.5 ns | 1 fF to 300 fF |

With an 8 by 8 index the worst between-points error in `signoff` was 3.5 % of the 5 % allowed (sg13g2 inv_1). The 10 by 10 index brings it under 3 %, as `reports/nominal.md` shows.

Leakage is the power of every source (supplies and inputs) at an operating point of each input state, with gmin at 1e-17 S and abstol at 1e-19 A in that operating point only. At ngspice's default gmin the sky130 nand3_1 would show the gmin current (a few pA) rather than its 33 fA. Internal energy is the supply energy of an edge less leakage and, on a rising output, the load's CV2. Pin capacitance is the input charge over the swing at the middle slew and the smallest load.

## Sign-off

`signoff` is a tool this project needs. It reads the written Liberty in OpenSTA and Yosys, runs its own ngspice on and between grid points, and compares the tables with the kit's shipped ones. Only a run whose last line is SIGNOFF PASS is signed off. The configurations are `signoff/sky130hd.toml` and `signoff/sg13g2.toml`, each including the specification's locked limits (`signoff/*.limits.toml`: 5 % or 2 ps against ngspice, 25 % median against the kit's plain tables). Open items stand in `signoff/pending`, and CI prints that list and fails when a row of an accuracy check stands there.

The measured figures of the last run are in `reports/nominal.md`, which names the run that made them.

Checks of our own stand beside it where signoff compares only roughly:

| Figure | Second computation | Bound |
|---|---|---|
| leakage per state | the same states at a tenth of the gmin | 2 % |
| internal energy, rise and fall | a hand-written inverter deck integrating the supply current, and the load's CV2 | 1 % of CV2 |
| pruned device models | the kit's combined library on a seeded mismatch deck | identical digits |

## CI

`.ci/run` installs the apt packages and the virtual environment, runs `make test`, runs `make ci`, runs `signoff run` on both configurations, prints `signoff/pending`, and fails when any of these fails. It needs nothing from the home folder.

## Packages

Python 3.11 with numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, lmfit 1.3.4, matplotlib 3.11.2, pytest 9.2.0 and Jinja2 3.1.6. scipy 1.17.1 is the newest release served for Python 3.11 (1.18 needs 3.12).
