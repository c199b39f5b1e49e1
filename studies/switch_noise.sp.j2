* Thermal noise of one nfet_g5v0d10v5 switch finger near VDS = 0
* Rendered by studies/switch_noise.py. Do not edit.
.lib {{ models }} ss
.temp {{ temp }}

* Switch with only a load and an AC test current on its drain
vg g 0 3.3
itest 0 d dc 0 ac 1
rload d 0 1meg
xsw d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

.control
echo switch_noise begin ss {{ temp }}

* Read the on-resistance at VDS = 0
op
let vds = v(d)
let gds = @m.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ron = 1/gds
let fourktron = 4*{{ boltzmann }}*({{ temp }}+273.15)*ron
echo onstate $&vds $&gds $&ron $&fourktron

* Read the drain impedance, whose real part sets the equilibrium noise
ac lin 1 10k 10k
let zout = real(v(d))
let nyquist = 4*{{ boltzmann }}*({{ temp }}+273.15)*zout
echo impedance $&zout $&nyquist

* List the device contributions as PSDs
set sqrnoise
noise v(d) itest lin 1 10k 10k 1
let thermal = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id
let flicker = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.1overf
let load = onoise_rload
let total = onoise_spectrum
echo psd $&thermal $&flicker $&load $&total

* Step the gate down and compare the thermal PSD with 4kT/gds
foreach vgs {{ gate_steps | join(" ") }}
  alter vg dc = $vgs
  op
  let sweep_expected = 4*{{ boltzmann }}*({{ temp }}+273.15)/@m.xsw.msky130_fd_pr__nfet_g5v0d10v5[gds]
  set expected = "$&sweep_expected"
  noise v(d) itest lin 1 10k 10k 1
  let sweep_thermal = onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id
  echo sweep $vgs $&sweep_thermal $expected
end

echo switch_noise end
.endc
.end
