PMOS C-V map at 2.5 GHz

* The corner section mos_tt is replaced by benches/pmos_cv.py for ss and ff.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

VG G 0 dc 0 ac 1
XM1 0 G 0 0 sg13_lv_pmos w=10u l=0.2u ng=10

.control
* sweep gate-to-well bias at each temperature
* Each point prints "cv TEMP VGW C Q", with C from Im(Y) and Q = Im(Y)/Re(Y).
foreach t 0 27 105
  option temp = $t
  let i = 0
  repeat 131
    let v = -1.3 + 0.02 * i
    alter VG dc = $&v
    ac lin 1 2.5e9 2.5e9
    let y = -i(VG)
    let cap = imag(y) / (2 * pi * 2.5e9)
    let q = imag(y) / real(y)
    echo cv $t $&v $&cap $&q
    destroy
    let i = i + 1
  end
end
quit
.endc
.end
