# pongm

pongm sizes subthreshold OTAs for the effects that gm/ID flows miss: a lookup
table taken at one drain voltage, and a transfer curve assumed to be odd. Each
sizing is proved as a block that meets a written specification over corners
and mismatch, is clean in DRC and LVS, and still works after extraction, on
SKY130 and IHP SG13G2. The proof case is the cascoded symmetric OTA of the
1996 thesis *Realization of Subthreshold CMOS OTA-C Filters as Integrated
Circuits* (section 3.3), with its bias generator.

## Set-up

On a fresh machine of the project's kind, two commands do all the set-up:

```
make demo    # installs and sizes the alpha-band OTA from the committed records, printing its table
make test    # installs, builds every netlist and layout, runs pytest, the prediction check and signoff, prints the pending list
```

The lookup tables of both kits are built apart, since they take about two
minutes on 8 cores and 440 MB of disk:

```
make lut       # tables in build/lut/<kit>/<device>.npz (JOBS=n limits the cores)
make fit       # the thesis's subthreshold model fitted to the tables, designs/<kit>/model.json
make thesis    # the thesis's delta-band point recomputed from the fitted n, for comparison only
make mismatch  # sigma(dVT) and sigma(dbeta/beta) per W and L from the kits' statistical models, designs/<kit>/mismatch.json
make weights   # single-finger gm/id at 1 pA to 100 nA per finger at every corner, designs/sky130/weights.json (the sizer's mismatch weights)
```

Each of these commands rewrites its own outputs and nothing else:

| command | rewrites | committed |
|---|---|---|
| `make lut` | `build/lut/<kit>/<device>.npz` | no |
| `make fit` | `designs/<kit>/model.json` of both kits and `doc/figures/fit_*.png` | yes |
| `make mismatch` | `designs/<kit>/mismatch.json` of both kits | yes |
| `make weights` | `designs/sky130/weights.json` | yes |
| `make thesis` | nothing, it prints | |

`make fit` writes both models and then exits non-zero, because the SG13G2
model has residuals past the bounds that the fit states (the listed miss
`pongm:fit:sg13g2` in `signoff/pending`). The sky130 model is within its
bounds. The fit and its residuals are in `doc/fit.rst`. `make mismatch`
needs no tables and took 646 s with `JOBS=4` in the run that made the
committed records (commit 85760a8), which `doc/mismatch.rst` describes.

The tables are described in `doc/lut_benchmark.rst`, and `pongm.lookup`
reads them. A lookup interpolates in Vgs, Vds and Vsb, never across L, finger
width or corner. Along Vgs and Vsb, id, gm, gds and gmb are interpolated in
their logarithm, since weak-inversion current is exponential in both. The
fitted model (`pongm.fit.predict`) is kept per finger width, scales only by
the number of fingers, and refuses a width, Vgs or Vds outside what was
fitted.

## The sizer

`pongm size` sizes the cascoded symmetric OTA for a Gm target, the design's
minimum supply and a yield target (`--area-cap` bounds the area). It solves
every node of the OTA device by device at every corner of the locked limits
and their crossings, and at tt, ss and ff at the given supply where the lock
has no corner there, at tail currents from 100 pA to 50 nA. It grows the
cascodes until every mirror device and the pair sit at 4 Vt or more, and
grows the matched devices where they buy the most yield per area until the
offset, asymmetry and Gm/Ib rows hold together at the yield target at tt, ss
and ff at that supply. It does this for B = 1/2, 1/3 and 1/4 and keeps the
least area, and prints the devices, the Ib that meets the Gm target (from
100 pA up), the Gm and the cascode bias voltages at that Ib, and the three
sigmas at each yield corner. The Gm target sets Ib alone, so two targets
give the same devices. Only the lock's corners are signed off.

```
make size      # the headline sizing: Gm = 8.8 nA/V, 1.62 V, 99 % yield; writes the schematic and designs/sky130/prediction.json
make demo      # the same sizing, printed only
```

Both read only the committed records, `designs/sky130/model.json`,
`designs/sky130/mismatch.json` and `designs/sky130/weights.json`; the
sizing took 19.1 s on 2 processes in the `make size` run that wrote the
committed design (commit 03331d4; `JOBS=n` sets the count). With `--tables build/lut` the same solver reads the
lookup tables of `make lut` instead, which is the sizer's own cross-check.
The sizing and its checks against simulation are in `doc/sizer.rst`.

```
make check-prediction     # the sizer's Gm, gain and sigmas at tt and 1.62 V against ngspice on the sized schematic, within 15 %
make check-prediction-gm  # the Gm part alone, as the slope-factor fault runs it
```

The prediction check works the sizer's figures out again from the committed
design and runs the `gm`, `ac`, `offset` and `iout` benches through `signoff
sim`, the two sigmas both by the stepped series-gate method and by 40
fixed-seed Monte Carlo samples. It runs in CI as part of `make test`.

## Tools

pongm needs the installed `signoff` command, which is the project's sign-off.
Only `SIGNOFF PASS` on the last line of `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet.

It also uses ngspice, xschem, Magic, Netgen and KLayout, and the sky130A and
ihp-sg13g2 kits under `$PDK_ROOT`, as installed on the machine.

## The sky130 OTA

The schematic is `xschem/sky130/sym_cascode_ota.sch` (pins `VDD VSS INP INN
OUT IBIAS`), sized by `make size` as described in `doc/sizer.rst` (B = 1/4,
143 fingers; the first, hand-sized OTA is in `doc/hand_sizing.rst`). The Magic
script `layout/sky130/sym_cascode_ota.tcl` reads the sizes from the netlist and
draws the layout. The benches `op`, `iout`, `ac`, `gm` and `offset` are xschem
testbenches in `benches/`. `signoff/ota_sky130.toml` holds the sign-off configuration, which
includes the locked limits.

## Results

The figures below are from `signoff run signoff/ota_sky130.toml` in the CI
run of a clean clone of commit 25d54e5 (2026-12-24, `taskset -c 0,1`; the
binding rows read the same at d695f87), on
the extracted layout of the sized OTA (`parasitics = "rc"`) at all six
corners of the locked specification. The verdict was `SIGNOFF OPEN`: drc,
lvs, pex and every binding row passed; the faults check caught 3 of its 4
entries and is open because the double-W fault drawn as a 4 um finger is
not caught by the Gm row (17.96 % at ff_vmax; it stands in
`signoff/pending`); drawn as a second finger it is (54.79 % at ff_vmax).

| row | limit | worst | where | margin |
|---|---|---|---|---|
| gm_over_ib_error | at most 20 % | 3.565 % | ff_vmax | 16.4 % |
| asymmetry | at most 3 % | 0.0779 % | ss_vmax, Ib = 1 nA | 2.92 % |
| dc_gain | at least 60 dB | 85.47 dB | ss_vmin | 25.5 dB |
| quiescent | at most 3 | 2.472 | ff_vmax, Ib = 10 nA | 0.528 |
| offset_3sigma | within 15 mV | 5.66 mV | tt_vmin, 40 samples | 9.34 mV |
| yield | at least 0.95 | 1 (40 of 40) | tt_vmin, 40 samples | 0.05 |
| gm_over_ib_error_100p (stretch) | at most 20 % | 26.97 % | ss_vmin, 100 pA (85 C junction leakage, see `signoff/pending`) | -6.97 % |
| asymmetry_100p (stretch) | at most 3 % | 12.85 % | ss_vmax, 100 pA (85 C junction leakage, see `signoff/pending`; signoff run at 1e28f6d) | -9.85 % |
| dc_gain_100p (stretch) | at least 60 dB | 70.76 dB | ss_vmin | 10.8 dB |
| area (stretch) | at most 10,000 um2 | 8,745.5 um2 | bounding box | 1,254 um2 |

The layout draws every finger with its drain on the side that Magic
extracts as drain, so the extracted netlist lists each device as the
schematic does, and ngspice's Newton iteration converges on it without
gmin stepping at most points (`doc/ci_budget.rst`). That took the
layout from 7,986 to 8,746 um2 and doubled the drain junctions at island
ends, which costs the 100 pA stretch rows at 85 C: the least gain from
100 pA fell from 78.88 to 70.76 dB at ss_vmin, and the asymmetry at 100 pA
rose from 0.626 % to 12.85 % at ss_vmax. The asymmetry at 1 nA fell from
0.203 % (ss_vmin) to 0.078 %. The figures before the change are from the
CI run of a clean clone of 19397a4, the asymmetry of 12.85 % from a
`signoff run` at 1e28f6d, and the others from the run named above.

The 500-sample yield runs are in `doc/yield.rst`: on the extracted
layout, 498, 500 and 497 of 500 samples passed at tt, ss and ff at
1.62 V. On the schematic, 1,000 samples a corner (`python3 -m pongm yield
--schematic --samples 1000` at fdaff98) gave sigmas within 3 %
of the sizer's at tt and ff and up to 5.8 % below them at ss, where the
sizer does not see the 85 C junction leakage (`signoff/pending`).

Since the sizer now solves 100 pA at 85 C, the `gm_over_ib_error_100p`
stretch row has a figure at ss and misses it: the same leakage takes a
share of the 12.5 pA mirror branches there.

## The SG13G2 OTA

The SG13G2 OTA has the same pins and benches as the sky130 one, with
thick-oxide `sg13_hv_nmos` for its reference, tail, NMOS mirror and their
cascodes, and thin-oxide PMOS mirrors as series stacks (B = 1/2). It is
hand-sized for now: its devices are data in `pongm/topology.py`, and
`make schematic-sg13g2` writes them into `xschem/sg13g2/sym_cascode_ota.sch`.
`doc/sg13g2_topology.rst` explains the choice, with the five candidates of
`doc/sg13g2_study/` measured at every locked corner and both crossings. The
layout is a later issue, so `signoff run signoff/ota_sg13g2.toml` judges
every row on the schematic.

Two checks of our own run in CI on its schematic. `python3 -m pongm.startup`
ramps the supply over 1 ms and requires every bias node to reach its
operating point within 1 mV at the six locked corners and at ss, -40 C and
ff, 85 C. `python3 -m pongm.headroom` requires every mirror device and the
input pair to hold a Vds of 4 Vt from 1 to 50 nA at the same eight
conditions.

From `signoff run signoff/ota_sg13g2.toml` at 51df19b, on the schematic
(`SIGNOFF OPEN`; the layout rows and those that need the sizer's
prediction stand in `signoff/pending`):

| row | limit | worst | where | margin |
|---|---|---|---|---|
| asymmetry | at most 3 % | 0.0873 % | ss_vmax, Ib = 1 nA | 2.91 % |
| dc_gain | at least 60 dB | 75.78 dB | ss_vmin | 15.8 dB |
| quiescent | at most 3 | 2.7499 | ss_vmax, Ib = 10 nA | 0.250 |
| gm_over_ib_error, offset_3sigma, yield | | no figure | the sizer's prediction comes with the next issue | |
| asymmetry_100p (stretch) | at most 3 % | 0.649 % | ss_vmax, 100 pA | 2.35 % |
| dc_gain_100p (stretch) | at least 60 dB | 60.03 dB | ss_vmin | 0.03 dB |
| area (stretch) | at most 10,000 um2 | no figure | no layout yet | |

The least mirror Vds is 4.26 Vt (MP1 at ff, 85 C and 1 nA), and the 200-sample
asymmetry sigma is 1.16 %, 1.01 % and 1.45 % at tt, ss and ff at 1.08 V
(`signoff sim ... iout --schematic --samples 200` at db87957; `doc/sg13g2_topology.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/sky130/`, `xschem/sg13g2/` | OTA schematics and symbols |
| `benches/` | xschem testbenches shared by both kits |
| `layout/sky130/` | Magic Tcl layout script |
| `pongm/` | Python package: kits, lookup tables and their lookup, the thesis's model and its fit, mismatch records, the sizer, bench post scripts, the ngspice runner |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `designs/<kit>/` | fitted model, mismatch record and the sizer's predictions (generated, committed) |
| `doc/` | sizer and hand sizing, the SG13G2 topology and its study (`doc/sg13g2_study/`), design review table, CI budget, table benchmark, fit and mismatch reports |
| `tests/` | pytest, with `cases/` for the project's own inputs |
