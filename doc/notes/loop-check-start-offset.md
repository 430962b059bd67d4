# Frequency offset at the start of the check run

The first check run at tt (and at tt with doubled wire loads) started from the vctrl that the bench's own sweep gives for 5.0 GHz. In the whole IP the output ran 0.3% slow at that voltage, because the sweep's testbench loads clk_out and fb with lumped capacitors while the IP has its wire loads and the real dividers. The divider fell 11 ps further behind in every open-loop cycle, so the phase error stood at 55 ps at the first judged edge instead of 20 ps. The pump raised vctrl by 4.7 mV over ten cycles and the error peaked at 98 ps and then fell, but it still ended above its first value, so the test that the last error be smaller than the first failed although the loop corrected the right way.

The check run now starts with a short open-loop probe of the whole IP, moves vctrl by the measured frequency error over the preset gain, and aligns the reference to a second open-loop start at that voltage. The residual offset of the start is printed as check_start_offset_pct.

The first criterion for the correction compared the error's first and last steps after the release. At ff the start was 0.01% fast, so the error was already closing and its steps grew smaller as it neared zero, and the check failed a loop that pulled the right way (18.6 ps down to 6.0 ps, vctrl up 0.34 mV). `fenring::measure::corrects` now compares the last step with the open-loop step before the release, which is the step the divider would keep without the pump. In every run so far the error also jumps by 2 to 5 ps in the first two cycles after the release, because the pump's turn-on from high impedance pulls vctrl down by about 0.7 mV. The loop removes that within the ten cycles.
