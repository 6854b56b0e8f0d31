proberail swap crossbar, on-resistance of its four paths over the output level window
* SUPPLY AND CONTROLS
vsup VDD 0 {vdd}
vgnd VSS 0 0
vstraight STRAIGHT_EN 0 {vdd}
vcrossed CROSSED_EN 0 0

* OUTPUTS OF THE CHAIN
* The buffer outputs are held at one level and the comparator side is tested with a current.
vouts OUTS 0 0.15
voutt OUTS OUTT 0
voutr OUTS OUTR 0
iinp 0 INP dc 0 ac 1
iinn 0 INN dc 0 ac 0

xdut VSS OUTT OUTR CROSSED_EN STRAIGHT_EN INP INN swap_switches

.control
* resistance at 1 kHz from each comparator input to the output that it reaches, at both
* ends of the output level window, straight and then crossed
op
let enable_level = v(straight_en)
set enable = $&enable_level
foreach state 1 2
  foreach level 0.09 0.25
    alter vouts dc = $level
    alter iinp acmag = 1
    alter iinn acmag = 0
    ac lin 1 1k 1k
    let ron_ohm = real(v(inp))
    print ron_ohm
    alter iinp acmag = 0
    alter iinn acmag = 1
    ac lin 1 1k 1k
    let ron_ohm = real(v(inn))
    print ron_ohm
  end
  alter vstraight dc = 0
  alter vcrossed dc = $enable
end
.endc
.end
