*ng_script
* Sets the trim code sources of chain_static.spice to the value of code,
* with supply as the logic high level.
let code_b5 = supply*(floor(code/32) - 2*floor(code/64))
let code_b4 = supply*(floor(code/16) - 2*floor(code/32))
let code_b3 = supply*(floor(code/8) - 2*floor(code/16))
let code_b2 = supply*(floor(code/4) - 2*floor(code/8))
let code_b1 = supply*(floor(code/2) - 2*floor(code/4))
let code_b0 = supply*(code - 2*floor(code/2))
alter @vd5[dc] = code_b5
alter @vd4[dc] = code_b4
alter @vd3[dc] = code_b3
alter @vd2[dc] = code_b2
alter @vd1[dc] = code_b1
alter @vd0[dc] = code_b0
