tank line alone, effective inductance, Q and electrical length
.include ../ip/tank_line.spice

Vdd vdd 0 {vdd}
Va vdd la dc 0 ac 0.5 180
Vb vdd lb dc 0 ac 0.5
Xline la lb vdd 0 tank_line

.control
ac lin 3 5.3g 6.3g
let z = 1 / i(va)
let leff = 1e9 * imag(z) / (2 * pi * frequency)
let qline = imag(z) / real(z)
let rparallel = 1 / real(i(va))
meas ac leff_5300_nh find leff at=5.3g
meas ac leff_nh find leff at=5.8g
meas ac leff_6300_nh find leff at=6.3g
meas ac q find qline at=5.8g
meas ac rp_ohm find rparallel at=5.8g

* The shorted line turns into a parallel resonance at a quarter wave.
ac lin 2001 6g 26g
let zmag = mag(1 / i(va))
let zpeak = vecmax(zmag)
meas ac quarter_wave_hz when zmag = zpeak
let theta_deg = 90 * 5.8e9 / quarter_wave_hz
print theta_deg
.endc
