# Crossings

Sign-off judges each row at the corners that the limits file gives it. The mismatch row is sampled at tt_27 only, so its extreme corners are run once outside CI and reported here, on the committed pump. The load bench's crossings of the plan (VIN 0.30, 0.45 and 0.60 V at each allowed ratio, a 1.0 V rail, mixed capacitor corners) are not run yet (`unbuilt:run:crossings` in `signoff/pending`).

## Mismatch at ss_0 and ff_60

`amapump mc --runs 40 --corner ss_0` and `--corner ff_60` ran the mc bench's 40 samples through `signoff sim` with signoff's own seeds, at VIN 0.40 V, 100 nA and ratio 3, on the extracted committed pump (2026-12-23, one core each). Each sample starts from the model's steady state at its corner, shifted from the bench parameter file's typical one by `start_offset` (-21.0 mV at ss_0, -9.5 mV at ff_60), because the bench's short window can't make up that difference. A run of the layout before the channel rule from the typical start left 5 of 40 samples at ss_0 without a figure, and 5 of 40 at ff_60 read 2.3 to 24 V, which no stage can give, so the mc and load benches now print no figure above ratio x VIN.

| Figure | ss_0 | ff_60 |
|---|---:|---:|
| Samples with a figure | 33 of 40 | 40 of 40 |
| Least sample | 1.09875 V | 1.10330 V |
| Mean of the samples with a figure | 1.10003 V | 1.10383 V |
| Sigma of the same | 0.446 mV | 0.26 mV |
| Samples reaching 1.10 V | 16 of 40 | 40 of 40 |
| Least sample's margin over 1.10 V | -1.25 mV | +3.3 mV |
| Predicted by the sizing model | 1.097 V | 1.109 V |
| Wall time | 11 min 50 s | 8 min 50 s |

The figures are from `build/mc-ss_0/summary.md` and `build/mc-ff_60/summary.md`. The ss_0 run was made again later on 2026-12-23 (one core, on the code and benches of the commit that brought that change), after `amapump mc` learned to summarise the samples that printed a figure and to name the others, which count as not reaching; the first run at ss_0 had stopped before its summary, and its figures had been computed from the samples' own `vout` lines. Seven samples printed nothing: two ran away numerically to 22.6 and 39.3 V, four still moved by 6.1 to 46.3 mV over their window, and in sample 7 ngspice stopped on a time step too small at 48.0 us, 1.4 us into the window, after VOUT had fallen to 0.526 V. The mc bench printed a mean of that part of the window (0.523 V) in the first run, which was read there as a collapse of the output; both benches now print no figure from a transient that ends before its window does. The ff_60 run gave a figure for every sample and signoff reported no failed run in it, so no ff_60 sample ended early. A first run on the layout before the channel rule gave 38 figures at ss_0, the least 1.09811 V and 16 of them reaching 1.10 V, and 40 at ff_60, the least 1.10313 V.

The row fails at ss_0: 16 of 40 samples reach 1.10 V against the 95 % the row asks, and the least sample lies 1.25 mV under it. The sizing holds the row's margin at tt_27 only and predicts 1.097 V here (`doc/sizing.md`), and the miss is listed (`crossing:mismatch_yield:ss_0`). The ss_0 runs also show that the mc bench's reltol of 1e-3 is not sound at that corner (two runaways and a stopped transient in 40), and this is listed with it. At ff_60 every sample reaches 1.10 V, with 3.3 mV to spare, 6 mV under the model's prediction.
