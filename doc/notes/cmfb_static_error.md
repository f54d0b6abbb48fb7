# Static common-mode error of the CMFB loop

The CMFB loop integrates on the sink gates, so in principle it leaves no static error. In the first cut the output common mode still ended 6.1 to 7.5 mV above vcm_ref at 125 C in CI, and 6.15 mV at slow, 125 C (schematic, `signoff sim signoff/palisade.toml startup --corner slow --at temp=125`). The start-up bench let that through, because it refused a final error only above 20 mV while the row's band is 10 mV.

The cause is the error amplifier's NMOS output mirror (xnm and xno, 1u/1u at about 0.21 uA). An operating point at slow, 125 C showed the diode xnm at 0.207 V and the output device xno at 0.313 V, the sink gate voltage that the loop needs. At L=1u in weak inversion the output conductance is about 0.2 uS at 0.23 uA, so xno carried 10.7% more than its diode. The PMOS output mirror adds about 2% the other way. The loop then balances at 0.27 uA more current in the sense side of the input pair, which is 6 mV at the pair's gm of 46 uS.

The mirror is now 0.3u/3u. The narrow, long diode sits about 0.32 V at slow, 125 C, within 15 mV of vcmfb, and the long channel cuts the output conductance. The gate area is 0.9 um2 against 1 um2 before, so the pole at mirror_n and the matching stay about where they were. An operating point with 0.5u/2u left 1.5 mV, and 0.3u/3u left -0.23 mV.

The start-up bench now refuses any final error above 10 mV. On the schematic with the extracted core, every corner at -40 C and 125 C ended within 0.24 mV of vcm_ref (`signoff sim signoff/palisade.toml startup --corner typ,slow,fast,cold --at temp=-40,125`).

| row, corner | before (final CI run) | after |
|---|---|---|
| start-up, slow and cold at -40 C | 1.82 us | 1.785 us |
| final common-mode error, worst at 125 C | 7.5 mV | 0.235 mV |
| CMFB phase margin, fast, vcm 0.05 V | 66.2 deg | 61.8 deg |
| preamp gain, slow, vcm 0.05 V | 42.0 dB | 41.98 dB |
| extracted core's time constant, ss, 1.32 V, -40 C, vcm 0.3 V | 63.3 ns | 63.19 ns |

The after figures come from `signoff sim signoff/palisade.toml cmfb --corner fast --at vcm=0.05,0.3`, `gain --corner slow --at vcm=0.05` and `signoff sim signoff/preamp_core.toml core_gain --corner ss_cold_high --at vcm=0.05,0.3`, all with the extracted core. The phase margin lost 4.4 deg, because the longer mirror is slower at fast, -40 C where it leaves weak inversion. The crossing ff, 1.08 V, 125 C with bcs passives, which gave 7.8 mV before, was not rerun.
