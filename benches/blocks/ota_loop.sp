maltau_ota phase margin in the integrator loop, Tian's method
.include spice/maltau_bias.spice
.include spice/maltau_ota.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ib vdd ibias 5u
xb vdd 0 ibias nbias ncas pbias pcas maltau_bias

* OTA
vref vr 0 0.4
rref vr inp 1k
xdut vdda 0 inp syn out nbias ncas pbias pcas maltau_ota

* LOOP PROBE
* series voltage and shunt current injection at the OTA output
vinj out vint dc 0 ac 0
iinj 0 vint dc 0 ac 0

* INTEGRATOR LOADS
* cbank and rbank stand for the full leak bank in phi2, 1 GOhm only sets the DC point
cint vint syn 3.2p
cline syn 0 1p
cbank vint bank 300f
rbank bank syn 1.5k
cload vint 0 150f
rdc vint syn 1g

.control
set num_threads=1
save v(vint) i(vinj)
op
set worst = 180
foreach phase 2 1
  foreach scale 1 0.84 1.18
    alter cint c = 3.2e-12 * $scale
    if $phase = 2
      alter cbank c = 300e-15
    else
      alter cbank c = 1e-21
    end
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 50 1k 5g
    set voltage_plot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 50 1k 5g
    set current_plot = $curplot
    let b = {$voltage_plot}.v(vint)
    let c = {$current_plot}.i(vinj)
    let tv = -(1 + b) / b
    let ti = -c / (1 + c)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let mag = db(t)
    let phs = 180 / pi * cph(t)
    meas ac fc when mag = 0
    meas ac phc find phs when mag = 0
    let pm = 180 + phc
    let fc_mhz = fc / 1e6
    echo phi$phase cint x$scale crossover_mhz = $&fc_mhz pm_deg = $&pm
    if pm < $worst
      set worst = "$&pm"
    end
  end
end
echo pm_min_deg = $worst
.endc
.end
