nabias supply: all current drawn from VDD, the output branch included
X1 vdd 0 iout nabias
VDD vdd 0 DC {vdd}
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
* Starting guess at 27 C, so that the stacks converge without stepping; the PMOS gate lines track the supply.
* su gets no guess, since a short of C1 joins it to VDD and takes it away.
.nodeset v(x1.pg)={vdd-0.53} v(x1.pc)={vdd-1.29} v(x1.nc)=0.96 v(x1.x)=0.42 v(x1.g)=0.89 v(x1.s)=0.018
+ v(x1.rel)=0 v(x1.arm)=0 v(x1.xnc.y)=0.42 v(x1.xpm.a6)={vdd-0.53} v(x1.xpm.a10)={vdd-0.53} v(x1.xpm.a12)={vdd-0.53}
* Hold of the operating point: measure.py hold sets at_* to the loop's voltages in the last dc point, and
* a transient from there must keep the currents put. The .ic is in the deck only during a hold, since
* ngspice also starts the dc sweeps from it.
.param hold=0 at_x1_pg=0 at_x1_pc=0 at_x1_nc=0 at_x1_x=0 at_x1_g=0 at_x1_s=0
.if (hold == 1)
.ic v(x1.pg)={at_x1_pg} v(x1.pc)={at_x1_pc} v(x1.nc)={at_x1_nc} v(x1.x)={at_x1_x}
+ v(x1.g)={at_x1_g} v(x1.s)={at_x1_s}
.endif
* gear for the hold, as trapezoidal integration drifted from the .op at cold corners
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
save i(vsense) i(vdd) $loop
dc temp 27 $&target $&step
wrdata supply.txt i(vsense) i(vdd) $loop
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py hold supply.txt
source hold.cir
.endc
.end
