# pongm

pongm sizes subthreshold OTAs for the effects that gm/ID flows miss: a lookup
table taken at one drain voltage, and a transfer curve assumed to be odd. Each
sizing is proved as a block that meets a written specification over corners
and mismatch, is clean in DRC and LVS, and still works after extraction, on
SKY130 and IHP SG13G2. The proof case is the cascoded symmetric OTA of the
1996 thesis *Realization of Subthreshold CMOS OTA-C Filters as Integrated
Circuits* (section 3.3), with its bias generator.

## Set-up

On a fresh machine of the project's kind, two commands do everything:

```
make demo    # installs, netlists the OTA and simulates it at tt on its schematic
make test    # installs, builds every netlist and layout, runs pytest and signoff, prints the pending list
```

Until the sizer exists, `make demo` runs the `op` and `iout` benches of the
hand-sized sky130 OTA at tt with `signoff sim --schematic` and prints their
figures.

## Tools

pongm needs the installed `signoff` command, which is the project's sign-off.
Only `SIGNOFF PASS` on the last line of `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet.

It also uses ngspice, xschem, Magic, Netgen and KLayout, and the sky130A kit
under `$PDK_ROOT`, as installed on the machine.

## The sky130 OTA

The schematic is `xschem/sky130/sym_cascode_ota.sch` (pins `VDD VSS INP INN
OUT IBIAS`), sized by hand as described in `doc/hand_sizing.rst`. The Magic
script `layout/sky130/sym_cascode_ota.tcl` reads the sizes from the netlist and
draws the layout. The benches `op`, `iout` and `ac` are xschem testbenches in
`benches/`. `signoff/ota_sky130.toml` holds the sign-off configuration, which
includes the locked limits.

## Results

RESULTS_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/sky130/` | OTA schematic and symbol |
| `benches/` | xschem testbenches shared by both kits |
| `layout/sky130/` | Magic Tcl layout script |
| `pongm/` | Python package: bench post scripts and the ngspice runner |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `doc/` | hand sizing, design review table, CI budget |
| `tests/` | pytest, with `cases/` for the project's own inputs |
