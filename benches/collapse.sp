nabias collapse: node g held at VSS on the settled cell, then the restart without a supply ramp
* The supply comes up in 1 ms and stays. From 6 to 7 ms an hv NMOS switch holds node g alone at VSS.
* That stops the loop but leaves charge on x, and at ss, 27 C and -20 C the loop grows back from it
* before the DC re-arm acts, so the restart is the re-arm's only where arm rises first. A hold of 20 us
* left a few percent of the current, from which the loop grew back by itself, and an ideal current sink
* in place of the switch drove g to -0.7 V, from where g's slow return set the restart at -20 C.
X1 vdd 0 iout nabias
VDD vdd 0 DC {vdd} PWL(0 {hold*vdd} 1m {vdd})
XPULL x1.g pull 0 0 sg13_hv_nmos w=3u l=3u ng=1 m=1
VPULL pull 0 DC 0 PWL(0 0 6m 0 6.001m {vdd} 7m {vdd} 7.001m 0)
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
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* times of seconds need more than the default 8 digits, or steps near a restart print as equal
set numdgt=12
set loop = ( v(x1.pg) v(x1.pc) v(x1.nc) v(x1.x) v(x1.g) v(x1.s) )
let target = $temp
let step = 1
if target < 27
  let step = -1
end
save i(vsense) i(vdd) $loop
dc temp 27 $&target $&step
wrdata collapse_op.txt i(vsense) i(vdd) $loop
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py hold collapse_op.txt
source hold.cir

* reset drops the list of saved vectors, so each transient names its own after the reset.
reset
save i(vsense) v(x1.g) v(x1.arm)
tran 100u 5 0 1m
wrdata collapse.txt i(vsense) v(x1.g) v(x1.arm)
.endc
.end
