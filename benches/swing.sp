* Snavel tank swing and device stress at the top of the band
.param vtune=1.1 bit0=0 bit1=0
.include benches/powered.sp

.control
foreach tune 1.1 0.1
  alter vtune dc = $tune
  tran 1p 30n 0 2p
  write swing_{$tune}.raw
  destroy
end
listing e > flat.lst
.endc
.end
