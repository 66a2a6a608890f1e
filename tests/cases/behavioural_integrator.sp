* behavioural stand-in of chopper_integrator for the bench tests, ideal elements only
* the default values give 72.0 dB of DC gain and a pole at 33.6 Hz; tests rewrite them
.subckt chopper_integrator vdd vss inp inn outp outn clk ibias vcm
+ a0_db=72.0 pole_hz=33.6 gm=50e-6 vsat=0.5 vos=0 cm_leak=0 supply_leak=0
+ core=18e-6 rnoise=12e3 kf=0

.param rout={10**(a0_db/20)/gm}
.param cint={1/(2*3.141592653589793*rout*pole_hz)}
.param imax={vsat/rout}

* input noise: thermal 4kT rnoise in each leg, flicker kf/f as a current
.model rinput r(kf={kf} af=0)
rnp inp np rinput r={rnoise}
rnn inn nn rinput r={rnoise}

* transconductor with a tanh clamp, common-mode and supply leaks
bgm outn outp i={imax*tanh(gm*(v(np,nn) + vos + cm_leak*(v(np) + v(nn))/2 + supply_leak*v(vdd,vss))/imax)}
rop outp vcm {rout/2} noisy=0
ron outn vcm {rout/2} noisy=0
cint outp outn {cint}

* supply current, and the reference current sunk at 0.6 V
icore vdd vss {core}
vref ibias vss dc 0.6
.ends
