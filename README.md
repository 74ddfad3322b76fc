# similar-cells

similar-cells turns a linearity target into device sizes for current-steering cells on the IHP SG13G2 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), and proves every size in ngspice. It follows the mismatch method of Section 4 of "A 12-Bit 1-Gsample/s Nyquist Current-Steering DAC in 0.35 µm CMOS for Wireless Transmitter", recomputed for this process from the kit's own mismatch library and our ngspice sweeps.

We prove the tool on blocks that are laid out, extracted and signed off whole. The first is an 8-bit current-steering DAC with 6 + 2 segmentation: 63 thermometer-decoded cells of 4 unit currents and binary cells of 1 and 2 units, 2 mA full scale, 200 MS/s. Every source in it is built from one unit device that the tool sizes, so the weights are exact in layout. The second block, a 16-row current-mode compute-in-memory column driven by the DAC, follows.

## Use

Two commands do all set-up on a fresh machine.

| command | what it does |
| --- | --- |
| `make all` | sizes the DAC and the column (`similar-cells process`, `similar-cells size dac8` and `similar-cells size cim16`), checks every prediction (`similar-cells check dac8` and `similar-cells check cim16`), builds the netlists and layouts, and runs the sign-off of both blocks |
| `make test` | runs the tool's tests |

`make design` renews the committed process data and sizes in design/ after a change of the target. The views and benches always read the committed sizes file, so a patch to it reaches every view.

The tool's commands are:

| command | reads | writes |
| --- | --- | --- |
| `similar-cells process` | the kit's mismatch library, ngspice sweeps at tt, ss and ff | design/process.toml |
| `similar-cells size dac8` | design/dac8.target.toml, design/process.toml, ngspice runs of the unit's stack and of each slice's latch and driver | design/dac8.sizes.toml |
| `similar-cells check dac8` | the target, sizes and process data, the schematics in cells/ for the rail step, ngspice | build/check/dac8/report.md, one row per prediction against its own simulation |
| `similar-cells size cim16` | design/cim16.target.toml, design/process.toml, the DAC's I_u from design/dac8.sizes.toml, ngspice runs of the row and the mirror | design/cim16.sizes.toml |
| `similar-cells check cim16` | the target and sizes, ngspice | build/check/cim16/report.md, one row per prediction against its own simulation |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges the layouts, netlists and benches that the project builds, with `signoff run signoff/dac8.toml` for the converter and `signoff run signoff/cim16.toml` for the column. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of unmet figures and unbuilt parts, which CI prints.

The converter's static bench does not fit CI yet, and runs on its own with `signoff sim signoff/dac8_static.toml static` (Timing of the converter's benches, section Static bench on the extracted converter).

## Layout of the repository

| folder | contents |
| --- | --- |
| similar_cells/ | the Python package |
| generators/ | Hdl21 generators of the cells |
| design/ | targets, process data and sizes |
| cells/ | the committed LVS schematics |
| layout/ | KLayout Python scripts and their drawing library |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, the locked limits, pending items |
| tests/ | pytest, test cases and planted faults |
| doc/ | datasheets and design notes |
