# The model servo's operating point at cold

The error model finds each sample's trip points with a DC servo around the whole comparator (`palisade/model.py`, servo deck). Its loop gain is far too high for Newton to start from zero, so the deck has always relied on gmin stepping, and it used five fixed steps, which were quicker than ngspice's dynamic stepping.

Once the bias tree's mirrors had their power-down footers, every cold sample of model_range stopped with "Transient op failed, timestep too small", at typ none did. We swapped blocks between the old and the new netlists in the servo deck with the servo opened (`build/lead/servo`, not committed). Only the new bias tree made the operating point fail, with every other cell drawn or not, and with enable driven by an ideal source instead of its kit buffer the same netlist converged in 2 s. The footers sit between each mirror's source and vss with their gates on enable, so every bias current now depends on the buffer's output while gmin is stepped. We did not run down further why five fixed steps then fail.

The deck now uses ngspice's dynamic gmin stepping (`.option gminsteps=1`). The cold sample took 22 CPU seconds, and at typ the trip points moved by at most 3 uV against the fixed steps (-604.00 against -603.998 uV at the start code, 2 uV at the code below), well inside what the model rows resolve. With it, model_range at cold ran on 20 samples (`signoff sim signoff/palisade.toml model_range --corner cold --samples 20`), seeds 5 and 19 included, whose servo had failed before the footers as well. The worst step error over those 20 was 1.32% (sample 10) against the row's 3%.
