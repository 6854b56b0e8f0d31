proberail comparator decision and hold through the reset phase
* The comparator alone, clocked at 100 MHz. Each evaluation sees one input
* difference of the list below, set 100 ps after the rising edge before it.

* SUPPLY AND CLOCK
vsup VDD 0 {vdd}
vgnd VSS 0 0
vclk CLK_S 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk CLK_S CLK 25

* INPUTS AROUND 150 MV THROUGH 25 OHM
* differences in mV: 50 -50 2 -2 0.5 -0.5 50 -0.5 -50 0.5
vinp INP_S 0 pwl(0 0.175 15.1n 0.175 15.15n 0.125 25.1n 0.125 25.15n 0.151 35.1n 0.151 35.15n 0.149 45.1n 0.149 45.15n 0.15025 55.1n 0.15025 55.15n 0.14975 65.1n 0.14975 65.15n 0.175 75.1n 0.175 75.15n 0.14975 85.1n 0.14975 85.15n 0.125 95.1n 0.125 95.15n 0.15025)
rinp INP_S INP 25
vinn INN_S 0 pwl(0 0.125 15.1n 0.125 15.15n 0.175 25.1n 0.175 25.15n 0.149 35.1n 0.149 35.15n 0.151 45.1n 0.151 45.15n 0.14975 55.1n 0.14975 55.15n 0.15025 65.1n 0.15025 65.15n 0.125 75.1n 0.125 75.15n 0.15025 85.1n 0.15025 85.15n 0.175 95.1n 0.175 95.15n 0.14975)
rinn INN_S INN 25
* swap switch and wire at each input
cinp INP VSS 20f
cinn INN VSS 20f

xdut VDD VSS INP INN CLK DEC comparator
* logic input and wire
cdec DEC VSS 10f

.control
save v(vdd) v(clk) v(dec) v(inp) v(inn)
tran 10p 110n
let expected = vector(10)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let expected[8] = 0
let expected[9] = 1

* DEC JUST AFTER EACH RISING EDGE AND AT THE END OF THE HIGH PHASE
meas tran supply find v(vdd) at=1n
let half = 0.5*supply
let errors = 0
let unstable = 0
let k = 0
while k < 10
  let t_early = 15.3e-9 + 10e-9*k
  let t_late = 19.9e-9 + 10e-9*k
  meas tran dec_early find v(dec) at=$&t_early
  meas tran dec_late find v(dec) at=$&t_late
  let bit_early = dec_early gt half
  let bit_late = dec_late gt half
  if bit_early ne bit_late
    let unstable = unstable + 1
  end
  if bit_early ne expected[k]
    let errors = errors + 1
  end
  let k = k + 1
end
let dec_errors = errors
let dec_stable = (unstable eq 0)
print dec_errors dec_stable
.endc
.end
