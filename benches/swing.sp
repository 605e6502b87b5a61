* Snavel tank swing and device stress in every band
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu
.param vtune=1.1 bit0=0 bit1=0
.include benches/powered.sp

.control
let supply = @vsup[dc]
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alter vbit0 dc = bit0 * supply
  alter vbit1 dc = bit1 * supply
  foreach tune 1.1 0.1
    alter vtune dc = $tune
    tran 1p 30n 0 3p
    write swing_{$code}_{$tune}.raw
    destroy
  end
end
listing e > flat.lst
.endc
.end
