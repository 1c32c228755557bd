ISAVO noise measurement test -- a term that is not a number: rout's term at 450 kHz made nan at code 512
* A second resistor rb (1 GOhm from VOUT to the source) makes the total a sum of two terms; at code
* 512 rout's value in the 450 kHz run is overwritten with inf - inf (nan).
* expect: no figures

.param code=0
.param rout=100k
.param cout={1/(6.283185307*rout*31.831k)}
vin vin0 0 dc {2*(0.1 + 0.7*code/1024)} ac 1
rout vin0 VOUT {rout}
rb vin0 VOUT 1g
cout VOUT 0 {cout}

.control
set num_threads=1
set sqrnoise
foreach c 0 512 1023
  alterparam code=$c
  reset
  op
  set oplot = $curplot
  noise v(VOUT) vin dec 20 1k 1meg
  set tplot = $curplot
  setplot previous
  set dplot = $curplot
  noise v(VOUT) vin lin 1 450k 450k 1
  set pplot = $curplot
  if $c eq 512
    let onoise_rout = 1e308*10 - 1e308*10
  end
  .include ../../benches/meas/noise_code.meas
  destroy all
end
.endc
.include ../../benches/meas/noise.meas
.end
