# bagstrand

bagstrand is a Python library of 3.3 V layout primitives for the IHP SG13G2 process, drawn with klayout.db, and the blocks built from it: a charge-sensitive amplifier with dynamic signal compression for X-ray pixels and the ring oscillator that makes its four frame phases. The thick-oxide MOS transistor with end dummies, the matched pair, the ratioed current mirror, the rppd resistor and the substrate and n-well guard rings are built. The library's sign-off run ends in `SIGNOFF OPEN`, because `signoff` refuses LVS on a bare ring, which holds no device (see `signoff/pending`). The MIM capacitor array, the varactor bank and both blocks are still to come.

## Set-up

On a fresh machine these two commands do all set-up:

```
make        # creates .venv and builds every cell of the primitive grid into build/
make test   # runs pytest and the pin and ring checks, then signoff on the library, then compares the lock
```

`make test` prints `signoff/pending`, the list of what is not built or not met yet, each row with its reason.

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

`signoff run signoff/primitives.toml` runs the kit's DRC deck, LVS with sizes, extraction and the characterisation rows on every cell of the grid, except LVS on the bare guard rings, which it refuses. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `bagstrand/` | technology, primitives, netlists, checks and the grid build |
| `benches/` | ngspice decks for signoff |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` (grids and inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (deliberate test bugs as patches) |
| `doc/` | the user guide in reStructuredText |
