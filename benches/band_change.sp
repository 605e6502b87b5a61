* Snavel band change while the VCO runs
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu

* bits' drive, as the datasheet names it: a 10 ns ramp from the logic level through 500 ohm
* A 100 ps edge adds the switch's gate charge to the released plates' dip below VSS and puts up
* to 1.78 V across a plate pull-up at ss_cold_high.
.param vtune=0.1 bit0=1 bit1=1 edge=10n rbit=500
.include benches/powered.sp
.csparam edge={edge}
.csparam rbit={rbit}

.control
let supply = @vsup[dc]
let change = 20n
alter rbit0 = $&rbit
alter rbit1 = $&rbit

* codes 3 and 1 to code 0, the bits falling together
foreach start 3 1
  let bit0 = ($start % 2) * supply
  let bit1 = floor($start / 2) * supply
  let done = change + edge
  alter @vbit0[pwl] = [ 0 $&bit0 $&change $&bit0 $&done 0 ]
  alter @vbit1[pwl] = [ 0 $&bit1 $&change $&bit1 $&done 0 ]
  tran 1p 60n 0 3p
  write band_change_{$start}_0.raw
  destroy
end
listing e > flat.lst
.endc
.end
