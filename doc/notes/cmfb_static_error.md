# Static common-mode error of the CMFB loop

The CMFB loop integrates on the sink gates, so in principle it leaves no static error. In the first cut the output common mode still ended 6.1 to 7.5 mV above vcm_ref at 125 C in CI, and 6.15 mV at slow, 125 C (extracted core, `signoff sim signoff/palisade.toml startup --corner slow --at temp=125`). The start-up bench let that through, because it refused a final error only above 20 mV while the row's band is 10 mV.

The cause is the error amplifier's NMOS output mirror (xnm and xno, 1u/1u at about 0.21 uA). An operating point at slow, 125 C showed the diode xnm at 0.207 V and the output device xno at 0.313 V, the sink gate voltage that the loop needs. At L=1u in weak inversion the output conductance is about 0.2 uS at 0.23 uA, so xno carried 10.7% more than its diode. The PMOS output mirror adds about 2% the other way. The loop then balances at 0.27 uA more current in the sense side of the input pair, which is 6 mV at the pair's gm of 46 uS.

The mirror is now 0.3u/3u. The narrow, long diode sits about 0.32 V at slow, 125 C, within 15 mV of vcmfb, and the long channel cuts the output conductance. The gate area is 0.9 um2 against 1 um2 before, so the pole at mirror_n and the matching stay about where they were. In an operating point at slow, 125 C a 0.5u/2u mirror left 1.5 mV, and 0.3u/3u left 0.23 mV below vcm_ref.

The start-up bench now refuses any final error above 10 mV. Every corner at -40 C and 125 C then ended within 0.24 mV of vcm_ref.

| row, corner | before | after |
|---|---|---|
| final common-mode error at 125 C, worst of the four corners | 7.45 mV (fast) | 0.235 mV (slow and cold) |
| final common-mode error at -40 C, worst of the four corners | 2.37 mV (fast) | 0.208 mV (fast) |
| final common-mode error, ff, 1.08 V, 125 C, bcs passives | 7.78 mV | 0.233 mV |
| start-up, slow and cold at -40 C | 1.822 us | 1.785 us |
| CMFB phase margin, fast, vcm 0.05 V | 66.2 deg | 61.8 deg |
| CMFB DC loop gain, fast, vcm 0.05 V | 80.5 dB | 89.0 dB |
| preamp gain, slow, vcm 0.05 V | 42.02 dB | 41.98 dB |
| extracted core's time constant, ss, 1.32 V, -40 C, vcm 0.3 V | 63.29 ns | 63.19 ns |

Both columns were run the same way, before on the previous commit and after on this one, with the extracted core: `signoff sim signoff/palisade.toml startup --corner typ,slow,fast,cold --at temp=-40,125`, `cmfb --corner fast --at vcm=0.05,0.3`, `gain --corner slow --at vcm=0.05` and `signoff sim signoff/preamp_core.toml core_gain --corner ss_cold_high --at vcm=0.05,0.3`. The ff, 1.08 V, 125 C crossing with bcs passives ran from a configuration written like that of `make crossings` with that corner added. The phase margin lost 4.4 deg and the crossover fell from 21.6 to 20.2 MHz, so the mirror's pole has moved down at fast, -40 C, but it was not measured. The higher DC loop gain is the mirror's lower output conductance.
