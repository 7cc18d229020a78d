* Reference code that cancels 63.9 pF, from the replica unit's MIM scale
.control
let code = floor(63.9/k_unit - 48 + 0.5)
let code = code*(code gt 0)
let code = code - (code - 31)*(code gt 31)
print code
let bit4 = floor(code/16)
let bit3 = floor((code - 16*bit4)/8)
let bit2 = floor((code - 16*bit4 - 8*bit3)/4)
let bit1 = floor((code - 16*bit4 - 8*bit3 - 4*bit2)/2)
let bit0 = code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
alterparam f0=$&bit0
alterparam f1=$&bit1
alterparam f2=$&bit2
alterparam f3=$&bit3
alterparam f4=$&bit4
.endc
