* Resistor sampled onto a capacitor: kT/C noise
.temp 26.85

Vin in 0 dc 0 ac 1
R1 in out 1k $ 1 kohm, corner at 159 MHz with C1
C1 out 0 1p $ 1 pF, kT/C of 64.4 uV rms at 300 K

.control
set num_threads=1
noise v(out) vin dec 50 1 100g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata rc_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
