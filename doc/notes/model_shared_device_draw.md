# One device drawn twice in the step spread

The step spread of `make model` first drew the trim reference's PMOS diode (xpref) twice, once in the 1 uA drive path and once in the replica tail path, as if they were two devices. A reading of the statistics code found it after the final CI run. The kit draws one threshold and one current factor for each instance, so the two paths must share the same draw. xpref is now drawn once and used in both. The fit and the histograms were redrawn, and the trim range sigma at fast stayed at 1.96 mV. The share of samples under 30 mV moved from 0.12% to 0.11%, which is within what a new random stream gives.
