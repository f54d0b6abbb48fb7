# Trip point at every trim code

The datasheet plot of trip point against trim code comes from `benches/trip_code.sp`, a copy of the trim bench that finds the DC trip point by the same clipped servo at all 64 codes, first with round off and then with round on. It prints the mean step over the whole range, both range ends, the mean rounding shift and the worst step error in steps, and writes both curves with `wrdata` to `trip_code.txt`.

The trim bench sets its code through parameters and so needs `alterparam` and `reset` before each operating point. With 128 operating points that re-parses the netlist 128 times, so this bench drives the buffer inputs from plain voltage sources and moves them with `alter`, which needs no reset. The results are kept in vectors of the constant plot, because every `op` opens a new plot and a vector made there is hidden by the next one (see the note on the trim servo). One corner takes about 2.5 CPU minutes.

The bench has a `[[bench]]` entry in `signoff/palisade.toml` so that `signoff sim` will run it, and no row. `signoff run` leaves such a bench out and says so in a note (`not run, as no row uses them`), which we saw on a scratch configuration of two benches, one with a row and one without. It costs CI nothing.

## Results

From `signoff sim signoff/palisade.toml trip_code --corner typ,slow,fast --at vcm=0.3 -j 3`, with the Magic-extracted preamp core and every other block from its schematic, without mismatch:

| corner | mean step | range, negative side | range, positive side | mean rounding shift | worst step error |
|---|---|---|---|---|---|
| typ | 1.349 mV | 42.06 mV | 42.90 mV | 0.678 mV | 0.14 step |
| slow | 1.499 mV | 46.72 mV | 47.72 mV | 0.757 mV | 0.11 step |
| fast | 1.211 mV | 37.80 mV | 38.52 mV | 0.607 mV | 0.16 step |

The range ends agree with the trim bench's own figures at the same corner (at typ 42.056 and 42.904 mV in `signoff sim signoff/palisade.toml trim --corner typ --at vcm=0.3`). The trim bench's `step_mv` is the step from code 31 to 32 alone (1.267 mV at typ), so it is smaller than the mean step here. The steps are smallest near mid-scale and grow towards both ends (at typ 1.267 mV from code 31 to 32, 1.517 mV from 0 to 1 and 1.536 mV from 62 to 63), which fits the input pair's transconductance falling as the servo drives the pair away from balance. The search works near mid-scale, so the step that sets the residual is below the mean.
