fanout: pixels on one adaptation cell's vadc lines at the mean photocurrent
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/bias_frontend.spice
.include benches/bias_adaptation.spice
.include cells/adaptation.spice

.options itl1=500 gmin=1e-18

.param iph_mean=2n
.param pixels=1

vsupply vdd 0 {vdd}
vmean mean 0 0
xmean_photodiode pdm mean 0 photodiode iph={iph_mean}
xbias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xbias_adaptation vb_fb vdd 0 bias_adaptation
vboost boost 0 0
xadaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd 0 adaptation

* PIXEL LOAD
* Eight pixel front ends at the mean photocurrent. Each reaches the lines through a resistor that is
* 1 ohm while the pixel counts and 1 TOhm while it does not, so one netlist serves every count.
.subckt front_end vg_pr vb_pr vb_sf vadc1 vadc2 vdd vss rank=1
xphotodiode pd dark vss photodiode iph={iph_mean}
vdark dark vss 0
xphotoreceptor pd vph vg_pr vb_pr vdd vss photoreceptor
xpreamp vph vo1 vo tap1 tap2 vb_sf vdd vss preamp
rtap1 vadc1 tap1 {pixels >= rank ? 1 : 1e12}
rtap2 vadc2 tap2 {pixels >= rank ? 1 : 1e12}
.ends front_end
vline1 vadc1 vadc1_pixels 0
vline2 vadc2 vadc2_pixels 0
xpixel1 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=1
xpixel2 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=2
xpixel3 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=3
xpixel4 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=4
xpixel5 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=5
xpixel6 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=6
xpixel7 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=7
xpixel8 vg_pr vb_pr vb_sf vadc1_pixels vadc2_pixels vdd 0 front_end rank=8

.control
* The replica must hold its outputs at the references while the pixels load the lines. A buffer out of
* current shows as a growing replica error. A count is driven while neither error has moved by more
* than 2 mV from its value with one pixel, which keeps the loops' own offset out of the figure.
let counts = vector(8) + 1
let driven = 0
let index = 0
repeat 8
  let count = counts[index]
  alterparam pixels = $&count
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
.endc
.end
