* ilcm loop on a behavioural ring and samplers, with the logic in d_cosim

* reference and run
.param fref=250e6 tref={1/fref} ncycles=2000 tstop={ncycles*tref}
.param vdd=0.7 tedge_ref=2p
.param tmax=10p

* reference step, dstep > 0 delays the reference from tstep on
.param tstep={1e6*tref} dstep=0

* ring tuning at tt, placeholders until the ring bench measures them
.param ndiv=24 f0=6.0e9 band0=7 dac0=64 kdac=0.00065 rband=1.06
.param vdc=0.35 amp=0.3

* injection pulse and phase transfer
* beta is the phase transfer's slope at the null with every segment on, 1 - exp(-2 pi kpull x pulse area).
.param beta=0.35 strength_full=7
.param tdelay=30p tedge=5p tflat=20p
.param tcen={tdelay+tedge+tflat/2}
.param twopi=6.283185307179586
.param kpull={-ln(1-beta)/(twopi*(tflat+tedge))}

* start
* The straps in the logic's sim_args must match band_start and dac_start. The logic enters TRACK on the
* third reference edge after rstn rises, which sets trelease. e0 is the error the ring carries into its first
* pulse, so the first crossing measured after that pulse is already pulled in.
.param band_start=7 dac_start=60 e0=30p
.param trelease={3*tref}

* p1 rises through p3 (the lower crossing) 11/12 of a cycle after p1 rises through vdc.
.param phix={11/12}
.param fstart={f0*pow(rband,band0-band_start)*(1+kdac*(dac_start-dac0))}
.param theta0={phix-ndiv*fref*tcen-e0*fstart}

* timing sources before and after the reference step
Vref_a ref_a 0 PULSE(0 {vdd} 0 {tedge_ref} {tedge_ref} {tref/2-tedge_ref} {tref})
Vref_b ref_b 0 PULSE(0 {vdd} {tref+dstep} {tedge_ref} {tedge_ref} {tref/2-tedge_ref} {tref})
Vinj_a inj_a 0 PULSE(0 1 {tdelay} {tedge} {tedge} {tflat} {tref})
Vinj_b inj_b 0 PULSE(0 1 {tref+tdelay+dstep} {tedge} {tedge} {tflat} {tref})
Vsamp_a samp_a 0 PULSE(0 {vdd} {tcen-0.02p} 0.02p 0.02p {tref/4} {tref})
Vsamp_b samp_b 0 PULSE(0 {vdd} {tref+tcen+dstep-0.02p} 0.02p 0.02p {tref/4} {tref})

* The step switches while ref, pulse and samp are all low (tstep a quarter period before an edge).
Bref ref 0 v={time < tstep ? v(ref_a) : v(ref_b)}
Binj inj 0 v={time < tstep ? v(inj_a) : v(inj_b)}
Bsamp samp 0 v={time < tstep ? v(samp_a) : v(samp_b)}
Vrstn rstn 0 PWL(0 0 1n 0 1.02n {vdd})

* codes from the logic
Bband band 0 v={v(band0_b)+2*v(band1_b)+4*v(band2_b)+8*v(band3_b)}
Bdac dac 0 v={v(dac0_b)+2*v(dac1_b)+4*v(dac2_b)+8*v(dac3_b)+16*v(dac4_b)+32*v(dac5_b)+64*v(dac6_b)}
Bstrength strength 0 v={v(str0_b)+2*v(str1_b)+4*v(str2_b)}

* ring phase, ndiv*fref*time + theta cycles
* The phase is held until the logic has left reset, so the first pulse in TRACK sees exactly e0.
Ctheta theta 0 1 ic={theta0}
Bdrift 0 theta i={(time >= trelease)*(f0*pow(rband,band0-v(band))*(1+kdac*(v(dac)-dac0))-ndiv*fref)}

* injection pull toward the lower p1-p3 crossing at the pulse centre
Bpull 0 theta i={kpull*v(strength)/strength_full*v(injen)*v(inj)
+ *sin(twopi*(phix-ndiv*fref*(tcen+(time >= tstep ? dstep : 0))-v(theta)))}

* three-phase ring nodes
Bp1 p1 0 v={vdc+amp*sin(twopi*(ndiv*fref*time+v(theta)))}
Bp2 p2 0 v={vdc+amp*sin(twopi*(ndiv*fref*time+v(theta))+twopi/3)}
Bp3 p3 0 v={vdc+amp*sin(twopi*(ndiv*fref*time+v(theta))-twopi/3)}

* divider output at ndiv ring cycles
Bdiv div 0 v={vdc+amp*sin(twopi*(fref*time+v(theta)/ndiv))}

* samplers
.subckt sampler_model clk inp inn q
Aclk [clk] [clk_d] clock_bridge
Acompare [%vd(inp inn)] [above] compare_bridge
Alatch above clk_d null null q q_n latch
* The latch takes the comparator as it stood at the clock's own time point: samp ends its edge exactly at the
* pulse centre, and the comparator bridge is 0.01 ps faster than the clock bridge, less than any time step.
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.01p fall_delay=1.01p
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model latch d_dff clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p
.ends sampler_model

Xsampler_a samp p3 p1 bb sampler_model
Xsampler_b samp p2 p1 rot sampler_model

* logic
Ain [ref rstn div] [clk_ref_d rstn_d clk_div_d] logic_bridge
.model logic_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Alogic [clk_ref_d rstn_d clk_div_d bb rot]
+ [band3_d band2_d band1_d band0_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ injen_d str2_d str1_d str0_d p3_d p2_d p1_d p0_d lock_d] logic
* The simulation file is looked for in the run folder (benches/cosim/build.sh FOLDER puts it there). Without it
* ngspice can hang or run on with the codes stuck at 0.
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["ilcm_cosim.vvp" "+strap_track=1" "+strap_band=7" "+strap_dac=60"]

* codes as 0/1 levels for the ring
Acodes [band3_d band2_d band1_d band0_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d injen_d str2_d str1_d str0_d]
+ [band3_b band2_b band1_b band0_b dac6_b dac5_b dac4_b dac3_b dac2_b dac1_b dac0_b injen str2_b str1_b str0_b]
+ level_bridge
.model level_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=5p t_fall=5p

.tran 1p {tstop} 0 {tmax} uic
* theta is a phase in cycles on a 1 F node, where the default reltol would allow 0.2 ps of error.
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-15
.save v(ref) v(samp) v(p1) v(p3)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata loop.dat v(ref) v(samp) v(p1) v(p3)
eprvcd clk_ref_d band3_d band2_d band1_d band0_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ injen_d str2_d str1_d str0_d p3_d p2_d p1_d p0_d lock_d bb rot > loop.vcd
echo ILCM_RUN_DONE
.endc

.end
