* apply the code held in the variable code
let codevalue = $code
let level = (codevalue - 2*floor(codevalue/2))*$supply_level
alter vcode0 dc = $&level
let level = (floor(codevalue/2) - 2*floor(codevalue/4))*$supply_level
alter vcode1 dc = $&level
let level = (floor(codevalue/4) - 2*floor(codevalue/8))*$supply_level
alter vcode2 dc = $&level
let level = (floor(codevalue/8) - 2*floor(codevalue/16))*$supply_level
alter vcode3 dc = $&level
let level = (floor(codevalue/16) - 2*floor(codevalue/32))*$supply_level
alter vcode4 dc = $&level
let level = floor(codevalue/32)*$supply_level
alter vcode5 dc = $&level
