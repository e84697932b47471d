* Behavioural ring and dividers for the settling run, fitted per corner by benches/loop.py.
* The tail current from v2i passes ITAIL to ITAILOUT through a sense source. The ring frequency is
* f0 + f1*i + f2*i^2 (GHz, i in mA) and FB runs at ring/ratio. PH holds the phase lead of FB over a
* clock at fref, in FB cycles, and is integrated from tclose on. At tclose, FB rises lag seconds after
* REF would. FB is a tanh of the phase sine so that its edges take about edge seconds, and leaves
* through rout.
.subckt phase_integrator ITAIL ITAILOUT FB VDDD VSS
+ f0=0 f1=0 f2=0 ratio=32 fref=78.125e6 tclose=0 lag=0 edge=100p rout=100
vsense ITAIL ITAILOUT 0
bfreq ring VSS v = f0 + f1*(1e3*i(vsense)) + f2*(1e3*i(vsense))*(1e3*i(vsense))
bphase VSS ph i = 1n*(1e9*v(ring)/ratio - fref)*u(time - tclose)
cphase ph VSS 1n
rphase ph VSS 1e12
bfb fbi VSS v = 0.5*v(VDDD)*(1 + tanh(1.1/(pi*fref*edge)*sin(2*pi*(fref*(time - tclose - lag) + v(ph)))))
rfb fbi FB {rout}
.ends phase_integrator
