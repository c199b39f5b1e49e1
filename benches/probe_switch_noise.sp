* Thermal noise of a fully-on nfet_g5v0d10v5 switch
*
* The drain sees only a 1 Mohm load and an AC test current, so VDS is zero as
* in a closed input switch. The runner replaces $PDK_ROOT before ngspice reads
* the deck.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85

vg g 0 3.3
itest 0 d dc 0 ac 1
rload d 0 1meg
xsw d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

.control
* Read the on-resistance at VDS = 0
op
let vds = v(d)
let gds = @m.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ron = 1/gds
let fourktron = 4*1.380649e-23*(85+273.15)*ron
print vds gds ron fourktron

* Read the drain impedance, whose real part sets the equilibrium noise
ac lin 1 10k 10k
let zout = real(v(d))
let nyquist = 4*1.380649e-23*(85+273.15)*zout
print zout nyquist

* List device contributions as densities, then as PSDs
noise v(d) itest lin 1 10k 10k 1
let density_thermal = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id
let density_total = onoise_spectrum
print density_thermal density_total
set sqrnoise
noise v(d) itest lin 1 10k 10k 1
let psd_thermal = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id
let psd_rs = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.rs
let psd_rd = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.rd
let psd_flicker = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.1overf
let psd_load = onoise_rload
let psd_total = onoise_spectrum
print psd_thermal psd_rs psd_rd psd_flicker psd_load psd_total

* Step the gate down to find where the thermal PSD turns negative
foreach vgs 3.3 3.0 2.7 2.4 2.1 1.8 1.5
  alter vg dc = $vgs
  op
  let sweep_expected = 4*1.380649e-23*(85+273.15)/@m.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
  set expected = "$&sweep_expected"
  noise v(d) itest lin 1 10k 10k 1
  let sweep_thermal = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id
  echo sweep vgs $vgs thermal $&sweep_thermal expected $expected
end
.endc
.end
