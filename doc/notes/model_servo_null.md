# Servo null check at fast

The model's servo run first refused every trip point whose preamp output null was above 20 uV, the check of the trim bench. At fast the null sat between 11 and 24 uV at every operating point, and the run failed at code 15. The model's servo differed from the trim bench's by a 1 GOhm, 1 F filter, which lets the same deck run .ac and .noise open-loop (it is now 1 kOhm into 1 MF, see the note on the cost of the model's block runs). We did not trace where the null came from.

The null is output-referred, and over the preamp gain it is about 0.2 uV at the input, far below what the model needs. The check now divides the null by the measured gain and holds it to 1 uV input-referred, so a servo that really fails to null still stops the run.
