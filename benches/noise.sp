* slicesteer output noise at mid-scale and full scale

* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in transient, so the bias and core are held still, at code 32 and
* at code 63, and run through .noise. The noise of the latches and the clock
* buffer, the clock's jitter and the switching itself are not in it.
.include ../circuits/bias.spice
.include ../circuits/core.spice

* KLU breaks .noise, so the sparse solver is chosen here
.options sparse

* supplies: the DAC, its loads and the reference each on their own
.param vdd=1.8
vdd vdd 0 {vdd}
vload load 0 {vdd}
vref refsupply 0 {vdd}

* reference, 50 uA
iref refsupply iref dc 50u ac 1

* loads
rloadp load outp 25
rloadn load outn 25
cloadp outp 0 1p
cloadn outn 0 1p

* switch gates at the slaves' CML levels, on at vdd and off 0.4 V below
* Code 32 turns cells 0 to 3 on (32 units into outp) and leaves cells 4 to 9
* off (31 units into outn). Cells 4 to 9 take their gates through vupper and
* vlower, which swap to turn them on for code 63.
von on 0 {vdd}
voff on off 0.4
vupper on upper 0.4
vlower on lower 0

xbias iref vbn vbp vtail vdd 0 slicesteer_bias
xcore on on on on upper upper upper upper upper upper off off off off lower lower lower lower lower lower
+ outp outn vbn vbp vdd 0 slicesteer_core

.control
set num_threads=1

* mid-scale
op
print v(outp) v(outn) v(iref)
* sweep the Nyquist band in 1 MHz steps, so that 100 MHz is point 99
noise v(outn, outp) iref lin 250 1meg 250meg 1
let mid_total = onoise_total
let mid_loads = sqrt(onoise_total_rloadp^2 + onoise_total_rloadn^2)
let mid_poly = sqrt(onoise_total_r.xbias.xfilter.rbody^2 + onoise_total_r.xbias.xfilter.rhead^2)
let mid_frequency_mhz = noise1.frequency[99] / 1e6
let mid_density = noise1.onoise_spectrum[99]

* full scale
alter vupper dc = 0
alter vlower dc = 0.4
op
print v(outp) v(outn) v(iref)
noise v(outn, outp) iref lin 250 1meg 250meg 1
let full_total = onoise_total
let full_loads = sqrt(onoise_total_rloadp^2 + onoise_total_rloadn^2)
let full_poly = sqrt(onoise_total_r.xbias.xfilter.rbody^2 + onoise_total_r.xbias.xfilter.rhead^2)
let full_frequency_mhz = noise3.frequency[99] / 1e6
let full_density = noise3.onoise_spectrum[99]

* Noise common to every unit reaches the differential output scaled by the
* normalised amplitude a = (2 code - 63) / 63, and each unit's own noise and
* the loads' do not depend on the code. Code 32 (a = 1/63) holds the own part
* alone and code 63 adds the full shared part, so a full-scale sine, whose a^2
* averages 1/2, sees mid^2 + (full^2 - mid^2) / 2 = (mid^2 + full^2) / 2 of
* power. The same holds for the poly filter and for the density.
let total = sqrt((noise2.mid_total^2 + full_total^2) / 2)
let loads = sqrt((noise2.mid_loads^2 + full_loads^2) / 2)
let poly = sqrt((noise2.mid_poly^2 + full_poly^2) / 2)
let transistors = sqrt(total^2 - loads^2 - poly^2)
let density = sqrt((noise2.mid_density^2 + full_density^2) / 2)

* A device that makes no noise in .noise reads low without an error, so the
* figures are printed only when the poly filter and the transistors both add
* some, at both codes.
let mid_transistors = noise2.mid_total^2 - noise2.mid_loads^2 - noise2.mid_poly^2
let full_transistors = full_total^2 - full_loads^2 - full_poly^2
if abs(noise2.mid_frequency_mhz - 100) > 1e-6 | abs(full_frequency_mhz - 100) > 1e-6
  echo "error: point 99 of the sweep is not 100 MHz"
else
  if noise2.mid_poly > 0 & full_poly > 0 & mid_transistors > 0 & full_transistors > 0
    let noise_density_nv = density * 1e9
    let noise_rms_uv = total * 1e6
    let load_noise_uv = loads * 1e6
    let poly_noise_uv = poly * 1e6
    let transistor_noise_uv = transistors * 1e6
    let snr_db = 20 * log10(0.1 / sqrt(2) / total)
    let mid_noise_rms_uv = noise2.mid_total * 1e6
    let mid_poly_noise_uv = noise2.mid_poly * 1e6
    let mid_snr_db = 20 * log10(0.1 / sqrt(2) / noise2.mid_total)
    let full_noise_rms_uv = full_total * 1e6
    let full_poly_noise_uv = full_poly * 1e6
    let full_snr_db = 20 * log10(0.1 / sqrt(2) / full_total)
    print noise_density_nv noise_rms_uv snr_db
    print load_noise_uv poly_noise_uv transistor_noise_uv
    print mid_noise_rms_uv mid_poly_noise_uv mid_snr_db
    print full_noise_rms_uv full_poly_noise_uv full_snr_db
  else
    echo "error: the poly filter or the transistors make no noise"
  end
end
.endc
.end
