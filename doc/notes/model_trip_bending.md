# Model bit weights bent by the input pair

The first model took each bit's weight as the change of the servo trip point when that bit was set on top of the start code (100000), and the MSB's weight as the span from code 0 to the start code. On mismatch sample 1 at typ (schematic, 128 servo operating points) it missed the trip point of every code below mid-scale by 2.86 to 2.91 mV, about two steps.

The cause is the input pair. The servo holds the preamp output at zero by unbalancing the pair, and the further the code is from the sample's own zero, the larger the input difference that it needs for the same DAC current. The servo-measured step grows from 1.25 mV at mid-scale to 1.55 mV at both ends of the range, so an MSB weight taken over the whole lower half is about 20% too large near mid-scale.

With the inputs shorted the comparator only sees the sign of the DAC current against the offset current, so the search itself is not bent. We now measure the weights where the search uses them. The lower five bits are measured once above mid-scale (from code 32 up) and once below it (from code 31 down), and the MSB enters as the single mid-scale step from 31 to 32. On the same sample the model then matched the servo trip point at codes 24 to 40 to within 12 uV.
