resistor_noise: thermal noise of rhigh and rppd in .noise against 4kTR

* supply
vdd vdd 0 {vdd}

* ota degeneration units, each fed at vcm with the far end open so its own
* noise appears there, bodies on ground as in the cells
vh ah 0 dc {vcm} ac 1
xrh ah oh 0 rhigh w=0.5u l=20.21u b=15
vp ap 0 dc {vcm} ac 1
xrp ap op 0 rppd w=0.5u l=19.26u b=31

* absolute temperature as a node voltage
btk tk 0 v=temper+273.15

* ngspice refuses .noise under klu
.option sparse

.control
op
let kelvin = v(tk)
let rhigh_ohm = @n.xrh.nr1[r_ac]
let rppd_ohm = @n.xrp.nr1[r_ac]

* the open end sees the resistor against its own few femtofarads, a
* pole in the megahertz, so 1 to 10 kHz is flat
noise v(oh) vh dec 10 1k 10k
noise v(op) vp dec 10 1k 10k

* noise1 and noise3 hold the spectra, noise2 and noise4 the totals
setplot op1
let rhigh_expected = sqrt(4 * boltz * kelvin * rhigh_ohm)
let rppd_expected = sqrt(4 * boltz * kelvin * rppd_ohm)
let rhigh_mohm = rhigh_ohm / 1e6
let rppd_mohm = rppd_ohm / 1e6
let rhigh_nv = mean(noise1.onoise_spectrum) * 1e9
let rppd_nv = mean(noise3.onoise_spectrum) * 1e9
let rhigh_ratio = rhigh_nv / (rhigh_expected * 1e9)
let rppd_ratio = rppd_nv / (rppd_expected * 1e9)
print rhigh_mohm rhigh_nv rhigh_ratio
print rppd_mohm rppd_nv rppd_ratio
.endc
.end
