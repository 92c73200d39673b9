nabias startup: supply ramps from 0 V in 10 us and in 1 ms, 6 ms each, against the .op at the same conditions
X1 vdd 0 iout nabias
* .op of a PWL-only source would use 0 V, so the supply carries its DC value too.
VDD vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VSENSE iout load DC 0
XLOAD load load 0 0 sg13_hv_nmos w=3u l=6u ng=1 m=1
.param tramp=10u
* Starting guess at 27 C, so that the stacks converge without stepping; the PMOS gate lines track the supply.
.nodeset v(x1.pg)={vdd-0.53} v(x1.pc)={vdd-1.29} v(x1.nc)=0.96 v(x1.x)=0.42 v(x1.g)=0.89 v(x1.s)=0.018
+ v(x1.su)=0 v(x1.rel)=0 v(x1.arm)=0 v(x1.xnc.y)=0.42 v(x1.xpm.a6)={vdd-0.53} v(x1.xpm.a10)={vdd-0.53} v(x1.xpm.a12)={vdd-0.53}
.options method=gear
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Extraction renumbers the transistors, so each run lists their probes from its own netlist.
shell OPENBLAS_NUM_THREADS=1 python3 $ROOT/inulay/bias/measure.py probes ids x1
source probes.cir
let target = $temp
let step = 1
if target < 27
  let step = -1
end
save i(vsense) i(vdd) $probes
dc temp 27 $&target $&step
wrdata startup_op.txt i(vsense) i(vdd) $probes

* reset drops the list of saved vectors, so each transient names its own after the reset.
alterparam tramp = 10u
reset
save i(vsense)
tran 10u 6m 0 20u
wrdata startup_fast.txt i(vsense)
alterparam tramp = 1m
reset
save i(vsense)
tran 10u 6m 0 20u
wrdata startup_slow.txt i(vsense)
.endc
.end
