# The model's trim range against the trim bench

Without mismatch the statistics of `make model` gave a mean trim range of 36.0 mV at fast, while the trim bench gave 37.8 and 38.5 mV (38.2 mV on average) on the same corner. The model took the range as half the sum of its bit weights, and those weights are measured one bit at a time about mid-scale, where the search uses them. At the end codes the DAC puts up to 16 uA of imbalance into the input pair's 40 uA, and the pair's large-signal transconductance falls (see the design note Model bit weights bent by the input pair). The trim bench measures codes 0 and 63 directly, so it sees that compression and the model did not.

The fit now also servos the end codes 0 and 63 with round off, and a comparator carries the ratio of that span to the span of its summed weights. A drawn sample's range is its own summed span times the fit's ratio, so the mismatch still comes from the drawn weights, and without mismatch the range is the end codes' span. The model_range bench servos the end codes of each mismatch sample and prints half their span, as the trim bench does without mismatch.

| corner | fit's end codes (mV, schematic) | trim bench (mV, extracted core) | statistics' mean (mV) |
|---|---|---|---|
| typ | 42.48 | 42.06 / 42.90 | 42.48 |
| slow | 47.21 | 46.72 / 47.71 | 47.21 |
| fast | 38.16 | 37.80 / 38.52 | 38.17 |
| cold | 45.68 | 45.06 / 46.29 | 45.68 |

All at vcm 0.3 V, from `make -j2 model` and `signoff sim signoff/palisade.toml trim --corner typ,slow,fast,cold --at vcm=0.3`. The ratio treats the compression as a fixed share of the range. A die with a smaller step drives the pair less far and is compressed a little less, so the statistics' low tail of range is slightly pessimistic.
