* sensor/mc -- 30-run fixed-seed Monte Carlo of the sensor with the kit's mismatch sections (npn13G2 area,
* views: sch pex
*   rppd, MOS), typ corner. Run r uses setseed r then reset (repeatable: tests/test_sensor.tcl runs it twice).
*   Each run sweeps the same 13 temperatures as temp.sp and gets its own two-point trim at -15 C and 100 C.
* Keys: err_max_c (max |error| after each run's own trim, over all runs and temperatures, C),
*   slope_sigma (mV/C), offset_sigma (mV, vptat at 30 C), offset_sigma_c (untrimmed offset in C = mV / slope),
*   slope_mean (mV/C), err_mean_c (mean over runs of each run's max |error|), seed_sum (sum of the seeds used).
* Lines "MCRUN r slope_mv_c v30_mv errmax_c" carry the per-run figures for the report's histogram.
* corners: typ
* temps: 27
* models: mismatch
* timeout: 300
.include @CELL:sensor@
Vdd vdd 0 dc 1.2
Vss vss 0 dc 0
X1 vdd vss vptat sensor
.control
let nruns = 30
let slopes = vector(30)
let v30s = vector(30)
let errs = vector(30)
let tl = vector(13)
let vo = vector(13)
let r = 0
let seedsum = 0
while r < nruns
  let sd = r + 1
  setseed $&sd
  reset
  let seedsum = seedsum + sd
  let k = 0
  foreach t -40 -25 -15 0 15 30 45 60 75 90 100 110 125
    option temp = $t
    op
    let tl[k] = $t
    let vo[k] = v(vptat)
    let k = k + 1
  end
  let s = (vo[10] - vo[2]) / (tl[10] - tl[2])
  let e = (vo - vo[2] - s*(tl - tl[2])) / s
  let slopes[r] = s*1000
  let v30s[r] = vo[5]*1000
  let errs[r] = vecmax(abs(e))
  let sm = s*1000
  let v30 = vo[5]*1000
  let em = errs[r]
  echo "MCRUN $&sd $&sm $&v30 $&em"
  let r = r + 1
end
let smean = mean(slopes)
let ssig = sqrt(mean((slopes - smean)^2))
let omean = mean(v30s)
let osig = sqrt(mean((v30s - omean)^2))
let osigc = osig/smean
let emax = vecmax(errs)
let emean = mean(errs)
echo "RESULT err_max_c $&emax"
echo "RESULT err_mean_c $&emean"
echo "RESULT slope_mean $&smean"
echo "RESULT slope_sigma $&ssig"
echo "RESULT offset_sigma $&osig"
echo "RESULT offset_sigma_c $&osigc"
echo "RESULT seed_sum $&seedsum"
.endc
.end
