# Elan-Mirror

Elan-Mirror is a library of area-minimal analog layout primitives, drawn by Magic Tcl procedures, and the optical-receiver front end built from them: a three-mirror transimpedance amplifier with an active inductive load. Every cell is drawn for two kits, SKY130 at 1.8 V and IHP SG13G2 at 1.2 V, from one drawing code and a kit file for each.

The library now holds the ratioed current mirror, the diode-connected load and the substrate and well guard rings. The active inductor, the poly resistor strip, the current-starved inverter and the amplifier itself are open items in `signoff/pending`.

## Commands

Both commands run on a fresh machine of the project's kind with nothing else set up (`PDK_ROOT` must name the folder of the kits, as it does there).

| Command | What it does |
|---|---|
| `make` | draws every test cell on both kits (GDS, LEF, schematic netlist, benches under `build/`) and runs sign-off on both primitive configurations |
| `make test` | what CI runs: the same build, the own tests (`tests/run.sh`, closing with a line `N passed, N failed`), then sign-off of both configurations; fails when any of them fails |
| `make KIT=sg13g2 primitives` | the build of one kit only |

`.ci/run` installs the Debian packages the build uses, checks that the EDA tools and kits are present, calls `make test` and prints `signoff/pending`.

## Sign-off

The project needs the command `signoff`, which judges DRC, LVS, extraction, LEF and the specification rows of each configuration in `signoff/`. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. The locked limits files in `signoff/*.limits.toml` are copies of the project's specification and are never edited here.

| Configuration | Cells | Binding row |
|---|---|---|
| `signoff/primitives_sky130.toml` | 20 test cells on SKY130 | mirror ratio within 5 % at tt, ss cold and ff hot |
| `signoff/primitives_sg13g2.toml` | 20 test cells on SG13G2 | the same |

The mirror bench (written by `scripts/build.tcl` into `build/KIT/benches/mirror.sp`) feeds each mirror test cell a reference current of 4 uA (NMOS) or 1.5 uA (PMOS) per square of reference finger, holds the output drain at the reference's own gate voltage, and prints `ratio_error_pct`, the output current against the drawn ratio times the input current. Each configuration also plants four faults, patches in `tests/faults/` that sign-off applies to a copy, and each must fail the mirror ratio row:

| Fault | What it plants |
|---|---|
| `mirror_output_long` | output fingers drawn and written 10 % longer than asked |
| `mirror_reference_long` | reference fingers drawn and written 10 % longer than asked |
| `bench_ratio_low` | a bench that expects 5.5 % less output current, just past the upper limit |
| `bench_ratio_high` | a bench that expects 6 % more output current, just past the lower limit |

## Layout

| Path | Contents |
|---|---|
| `lib/elan/` | the Magic Tcl package `elan`: one file for each primitive, `mos.tcl` for finger rows, `wrap.tcl` for test cells |
| `lib/elan/kit/` | the kit files: Magic layer names, drawing rules, device models and size ranges |
| `cells/primitives.tcl` | the test cells, at the ends and the middle of each parameter range |
| `scripts/build.tcl` | draws the test cells of one kit and writes GDS, LEF, SPICE and the mirror bench |
| `tests/` | own tests (plain Tcl run inside Magic), test inputs in `tests/cases/` |
| `doc/` | the design review table |

The own tests are plain Tcl with a small harness (`tests/harness.tcl`) rather than tcltest, because they run inside Magic's interpreter.

## Primitives

Each primitive is a procedure that takes a dict of parameters, draws one Magic cell and returns a dict with the cell name, its bounding box, its pins (name, direction, layer, rectangle) and its SPICE subcircuit, which is written from the same parameters and not extracted. A parameter out of range is refused with an error that names it and its range, and nothing is drawn.

| Primitive | Parameters | Ports |
|---|---|---|
| `elan::mirror` | `type` (n or p), `w` and `l` of a finger in um, `ratio` a:b in fingers (1 to 8 each), `dummies` at each end (0 to 2, default 1) | IN (diode side), OUT, VSS or VDD |
| `elan::diode` | `type`, `w`, `l`, `fingers` (1 to 16) | D, VSS or VDD |
| `elan::guard_ring` | `kind` (substrate or well), `box` (inner edge, sides 2.5 to 25 um) | VSS or VDD |

Finger sizes must lie in the kit's range: w from 0.42 um (SKY130) or 0.30 um (SG13G2) to 4 um, l from 0.15 um or 0.13 um to 2 um.

A mirror row shares one diffusion. Sources are shared between neighbouring fingers, and each drain is shared by two fingers of the same device, so an odd finger count puts one drain at the end of the row. Dummy gates are tied to the rail through a pad under the outer source. The gates join in a poly bar below the row, contacted under each reference finger and strapped to the reference drains on the first metal, and the output and rail tracks run on the second metal above. For example, `ratio 1:4 dummies 1` gives the finger order `D A B B B B D` over the regions `S DA S DB S DB S S`.

Test cells put a primitive in a substrate ring tied to VSS, and a PMOS primitive in a well ring tied to VDD inside that, with the rail track joined to the inner ring on both sides.
