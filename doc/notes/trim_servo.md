# Trim testbench servo

The trim testbench finds each trip point with a DC servo that drives the input difference until the preamp's output difference is zero. The first version used a linear controlled source with a gain of 10,000. At code 63 the operating point settled with the servo output near 4 kV, one input device cut off, and the deck printed range_plus_mv = 3.96e6 as if it were a figure.

The servo is now clipped at 200 mV with a tanh, which keeps the loop gain at 10,000 near the null and leaves no operating point with an input device cut off. The deck also checks at every code that the output difference is below 20 uV and prints no figure when it is not, so a clipped servo or a failed operating point makes the row fail rather than pass with a wrong number. The check was tried once with the clip set to 20 mV, and the deck printed no figures.

ngspice keeps a vector made with let in the plot of the run that made it, so the next operating point hides it. The testbench opens a new plot before each operating point and reads every trip point back by plot name at the end.
