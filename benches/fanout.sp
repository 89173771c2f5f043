fanout: pixels that one adaptation cell drives at the mean, and the whole array at a tenth of the mean
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/bias_frontend.spice
.include benches/bias_adaptation.spice
.include benches/array_load.spice
.include cells/adaptation.spice

.options itl1=500 gmin=1e-18

.param iph_mean=2n
.param copies=1
.param ratio=1

vsupply vdd 0 {vdd}
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph_mean}
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xbias_adaptation vb_fb vdd 0 bias_adaptation
vboost boost 0 0
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation

* PIXEL LOAD
vline1 vadc1 vadc1_pixels 0
vline2 vadc2 vadc2_pixels 0
xarray vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 array_load copies={copies} iph={iph_mean*ratio}

.control
* The replica must hold its outputs at the references while the pixels load the lines. A buffer out of
* current shows as a growing replica error, and a load counts as held while neither error has moved by
* more than 2 mV from its value with one pixel, which keeps the loops' own offset out of the figures.

* FAN-OUT AT THE MEAN
* The cell is built for 4096 pixels at a tenth of the mean, so at the mean it drives more. The sweep
* stops at four times that count. Far beyond it (64 times, at ss_cold) the buffers run out and .op
* found no solution without ngspice's transient fallback, and such a count says nothing of the cell.
let counts = vector(6)
let counts[0] = 1
let counts[1] = 1024
let counts[2] = 2048
let counts[3] = 4096
let counts[4] = 8192
let counts[5] = 16384
let driven = 0
let index = 0
repeat 6
  let count = counts[index]
  alterparam copies = $&count
  reset
  op
  let error1 = (v(xadaptation.vo1) - v(vref1)) * 1000
  let error2 = (v(xadaptation.vo) - v(vref2)) * 1000
  let line1 = i(vline1) * 1e6 / count
  let line2 = -i(vline2) * 1e6 / count
  if index eq 0
    * With one pixel the replica must sit inside the noise bench's 50 mV anchor window, or a loop at a
    * rail would move by nothing and pass every count.
    if (abs(error1) gt 50) or (abs(error2) gt 50)
      echo "the replica is more than 50 mV from its references with one pixel, so no count is driven"
      let driven = -1
    end
    set error1_one = $&error1
    set error2_one = $&error2
    set line1_one = $&line1
    set line2_one = $&line2
  end
  let moved1 = abs(error1 - $error1_one)
  let moved2 = abs(error2 - $error2_one)
  echo "pixels $&count: error1_mv $&error1 error2_mv $&error2 adc1_ua_each $&line1 adc2_ua_each $&line2"
  if (moved1 lt 2) and (moved2 lt 2) and (driven eq index)
    let driven = index + 1
  end
  let index = index + 1
end
echo "vadc1_ua_per_pixel = $line1_one"
echo "vadc2_ua_per_pixel = $line2_one"
if driven le 0
  echo "pixels_driven = 0"
else
  let most = counts[driven - 1]
  echo "pixels_driven = $&most"
end
* A count that holds at the last step says only that the cell drives at least that many.
if driven eq 6
  echo "every count held, so pixels_driven is a lower bound"
end

* ARRAY AT A TENTH OF THE MEAN
alterparam ratio = 0.1
alterparam copies = 1
reset
op
let one1 = (v(xadaptation.vo1) - v(vref1)) * 1000
let one2 = (v(xadaptation.vo) - v(vref2)) * 1000
set one1 = $&one1
set one2 = $&one2
alterparam copies = 4096
reset
op
let array1 = (v(xadaptation.vo1) - v(vref1)) * 1000
let array2 = (v(xadaptation.vo) - v(vref2)) * 1000
let tenth1 = i(vline1) * 1e6 / 4096
let tenth2 = -i(vline2) * 1e6 / 4096
let array1_ma = i(vline1) * 1e3
let array2_ma = -i(vline2) * 1e3
let array_moved1_mv = abs(array1 - $one1)
let array_moved2_mv = abs(array2 - $one2)
let array_moved_mv = array_moved1_mv
if array_moved2_mv gt array_moved1_mv
  let array_moved_mv = array_moved2_mv
end
if (abs($one1) gt 50) or (abs($one2) gt 50)
  echo "the replica is more than 50 mV from its references with one pixel at a tenth of the mean"
  let array_moved_mv = 1e3
end
echo "one pixel at a tenth: error1_mv $one1 error2_mv $one2"
echo "4096 pixels at a tenth: error1_mv $&array1 error2_mv $&array2"
echo "tenth_adc1_ua_per_pixel = $&tenth1"
echo "tenth_adc2_ua_per_pixel = $&tenth2"
echo "array_adc1_ma = $&array1_ma"
echo "array_adc2_ma = $&array2_ma"
echo "array_moved1_mv = $&array_moved1_mv"
echo "array_moved2_mv = $&array_moved2_mv"
echo "array_moved_mv = $&array_moved_mv"
.endc
.end
