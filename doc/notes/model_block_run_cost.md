# Cost of the model's block runs

The first servo run set the code with `alterparam` and `reset` before each of its 13 operating points, and its servo reached the input through a 1 GOhm, 1 F filter. In the first CI run one trim-range run took 57 to 79 CPU seconds, and the planted fault dac_msb_half_model, which reruns that bench on 3 samples at 4 corners one after another, took 843 s, the longest item of the sign-off.

Two things made it slow. `reset` re-reads the whole netlist, extracted core included, before every point. And the 1 GOhm resistor left the servo node tied to the rest of the circuit by a nanosiemens, so every operating point went through gmin stepping and half of them through source stepping as well.

The code and round sources are now moved with `alter`, which needs no reset, and the filter is 1 kOhm into 1 MF, which still opens the servo above a nanohertz for .ac and .noise. The same run takes 19 to 22 CPU seconds and gives the same trim range to within 3 uV. A single DC sweep through the 13 codes was tried as well, so that each point would start from the last one. It converged to a wrong point at code 34, which the servo's null check refused.
