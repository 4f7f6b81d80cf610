# Cases of the mc post script

`signoff_tt_vmin_sample_1.txt` is the run.log of mismatch sample 1 of the mc bench, copied unchanged from a signoff run on the schematic at commit 9e548ce (three points a sweep direction).
It was made with `make netlists` and then `signoff sim signoff/ota_sky130.toml mc --corner tt_vmin --schematic -j 2`, and taken from `build/signoff/ota_sky130.sim.mc/spec/mc/tt_vmin_sample_1/run.log`.
The post script of that run printed asym_pct = 1.92643, err_pct = 2.38026, gain_db = 87.4591 and pass_all = 1, against designs/sky130/prediction.json as written by `pongm size` at commit cf08f8f.
By hand, (159.1048 - 139.8405) pA over 1 nA gives the 1.92643 % of asymmetry.

The other logs (`.txt`, since the repository ignores `.log`), the four files in `limits/` and `designs/sky130/prediction.json` are written by `python3 tests/cases/mc/make_cases.py`.
The made-up logs run at tt, 27 C and 1.8 V against the round predicted Gm of tests/cases/gm, so each figure can be checked by hand.
A healthy log has 0.5 % of asymmetry in both sweeps, a Gm 2 % above the prediction at every current, a least gain of 80 dB, iq_over_ib = 2.4 and an offset of 0.5 mV, and each case moves one or two of these.
The limits files are the locked signoff/ota_sky130.limits.toml with one change each: the asymmetry row's max garbled, the dc_gain row taken out, the offset_3sigma row's min taken out, or every `[[spec]]` row taken out.
The record also holds the sizer's rows at tt, 27 C and 1.62 V, copied from designs/sky130/prediction.json, for the signoff log.
