nabias dc: output current at the run's temperature, reached from 27 C by continuation
* IOUT sinks into a 3/6 um hv NMOS diode, as a client's mirror would.
X1 vdd 0 iout nabias
* The ramp serves the start-up transient only, as dc analyses take the DC value.
VDD vdd 0 DC {vdd} PWL(0 {hold*vdd} 1m {vdd})
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
* Starting guess at 27 C, so that the stacks converge without stepping; the PMOS gate lines track the supply.
* su gets no guess, since a short of C1 joins it to VDD and takes it away.
* held is 0 for the start-up transient below, whose .op at 0 V wants no guess.
.param held=0 guess_pg={vdd-0.53} guess_pc={vdd-1.29} guess_nc=0.96 guess_x=0.42 guess_g=0.89 guess_s=0.018
+ guess_rel=0 guess_arm=0 guess_y=0.42 guess_a6={vdd-0.53} guess_a10={vdd-0.53} guess_a12={vdd-0.53}
.csparam guess_g={guess_g}
.nodeset v(x1.pg)={held*guess_pg} v(x1.pc)={held*guess_pc} v(x1.nc)={held*guess_nc}
+ v(x1.x)={held*guess_x} v(x1.g)={held*guess_g} v(x1.s)={held*guess_s} v(x1.rel)={held*guess_rel}
+ v(x1.arm)={held*guess_arm} v(x1.xnc.y)={held*guess_y} v(x1.xpm.a6)={held*guess_a6}
+ v(x1.xpm.a10)={held*guess_a10} v(x1.xpm.a12)={held*guess_a12}
* Hold of the operating point: measure.py hold sets at_* to the loop's voltages in the last dc point, and
* a transient from there must keep the currents put. The .ic is in the deck only during a hold, since
* ngspice also starts the dc sweeps from it.
.param hold=0 at_x1_pg=0 at_x1_pc=0 at_x1_nc=0 at_x1_x=0 at_x1_g=0 at_x1_s=0
.if (hold == 1)
.ic v(x1.pg)={at_x1_pg} v(x1.pc)={at_x1_pc} v(x1.nc)={at_x1_nc} v(x1.x)={at_x1_x}
+ v(x1.g)={at_x1_g} v(x1.s)={at_x1_s}
.endif
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set loop = ( v(x1.pg) v(x1.pc) v(x1.nc) v(x1.x) v(x1.g) v(x1.s) )
let target = $temp
let step = 1
if target < 27
  let step = -1
end

* Newton converges from the guess only near the nominal point. Node g settles at most 0.15 V from it on
* the corners and the 30 samples, but 0.2 to 0.33 V away with M14 a third shorter, and from there ngspice
* fell back to a transient .op. So a start-up from 0 V at 27 C runs first, and where g settles more than
* 0.2 V from the guess, its end state becomes the guess. Otherwise the guess stays, and so do the results.
option temp=27
save v(x1.pg) v(x1.pc) v(x1.nc) v(x1.x) v(x1.g) v(x1.s) v(x1.rel) v(x1.arm) v(x1.xnc.y)
+ v(x1.xpm.a6) v(x1.xpm.a10) v(x1.xpm.a12)
tran 20u 5m 0 20u
let last = length(time) - 1
if abs(v(x1.g)[last] - guess_g) > 0.2
  let value = v(x1.pg)[last]
  alterparam guess_pg = $&value
  let value = v(x1.pc)[last]
  alterparam guess_pc = $&value
  let value = v(x1.nc)[last]
  alterparam guess_nc = $&value
  let value = v(x1.x)[last]
  alterparam guess_x = $&value
  let value = v(x1.g)[last]
  alterparam guess_g = $&value
  let value = v(x1.s)[last]
  alterparam guess_s = $&value
  let value = v(x1.rel)[last]
  alterparam guess_rel = $&value
  let value = v(x1.arm)[last]
  alterparam guess_arm = $&value
  let value = v(x1.xnc.y)[last]
  alterparam guess_y = $&value
  let value = v(x1.xpm.a6)[last]
  alterparam guess_a6 = $&value
  let value = v(x1.xpm.a10)[last]
  alterparam guess_a10 = $&value
  let value = v(x1.xpm.a12)[last]
  alterparam guess_a12 = $&value
end
alterparam held = 1
reset

save i(vsense) i(vdd) $loop
dc temp 27 $&target $&step
wrdata dc.txt i(vsense) i(vdd) $loop
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py hold dc.txt
source hold.cir
.endc
.end
