# bagstrand

bagstrand is a Python library of 3.3 V layout primitives for the IHP SG13G2 process, drawn with klayout.db, and the blocks built from it: a charge-sensitive amplifier with dynamic signal compression for X-ray pixels and the ring oscillator that makes its four frame phases. The thick-oxide MOS transistor with end dummies, the matched pair, the ratioed current mirror, the rppd resistor and the substrate and n-well guard rings are built. The amplifier is sized by code (`make sizing`), drawn as an xschem schematic and signed off on the schematic at five corners and over 40 mismatch samples. Its layout, the MIM capacitor array, the varactor bank and the oscillator are still to come. Every sign-off run ends in `SIGNOFF OPEN`, and `signoff/pending` lists each item that is not built or not met, with its reason.

## Set-up

On a fresh machine these two commands do all set-up:

```
make        # creates .venv, netlists the amplifier schematic and builds every cell of the primitive grid into build/
make test   # runs pytest and the pin and ring checks, then signoff on the library, the amplifier and the oscillator, then compares the lock
```

`make test` prints `signoff/pending`, the list of what is not built or not met yet, each row with its reason. `make sizing` prints the amplifier's hand sizing at the five corners, runs the drawn schematic for the saturation margins of its cascodes, and writes its device table to `build/sizing/csa_sizes.toml`.

## Tools

The project needs these tools on the machine and does not install them:

| Tool | Use |
|---|---|
| Python 3.11 | the library and its tests, in `.venv` |
| ngspice 45 | benches |
| KLayout | the kit's DRC deck |
| Magic 8.3 | extraction |
| netgen | LVS |
| xschem 3.4 | schematics |
| openvaf | behavioural models |
| `signoff` | sign-off of every configuration in `signoff/` |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. Every rule value is read from the kit at run time.

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC deck, LVS with sizes, extraction and the characterisation rows on every cell of the grid, except LVS on the bare guard rings, which it refuses. `signoff run signoff/csa.toml` holds the amplifier's schematic to every row of its specification with the transient and loop-gain benches, and `signoff run signoff/osc.toml` holds the oscillator's rows, which have no bench yet. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `bagstrand/` | technology, primitives, netlists, checks, the grid build, the amplifier's sizing, and the measure, loop-gain and noise code |
| `xschem/` | the amplifier schematic, its symbol and its gate cells |
| `benches/` | ngspice decks for signoff |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (grids and inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (deliberate test bugs as patches) |
| `doc/` | the user guide in reStructuredText |
