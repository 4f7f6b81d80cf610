# Cases of the gm post script

The two `signoff_*.txt` files are run.log files of the gm bench, copied unchanged from signoff runs on the schematic at commit 6831607.
They were made with `make netlists` and then `signoff sim signoff/ota_sky130.toml gm --corner tt_vmin --schematic`, which runs the bench once at its default ib_min = 1n and once at ib_min = 100p for the stretch row.
The files were taken from `build/signoff/ota_sky130.sim.gm/spec/gm/tt_vmin/run.log` and `.../tt_vmin_ib_min_100p/run.log`.
That run printed err_pct = 2.23229 for both, against designs/sky130/prediction.json as written by `pongm size` at commit cf08f8f.

The other logs (`.txt`, since the repository ignores `.log`) and `designs/sky130/prediction.json` are written by `python3 tests/cases/gm/make_cases.py`.
The made-up logs run at tt, 27 C and 1.8 V against round predicted values, so that each error can be checked by hand.
The record also holds the sizer's rows at tt, 27 C and 1.62 V, copied from designs/sky130/prediction.json, for the signoff logs.
