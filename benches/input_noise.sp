Nilecho input_noise: noise current that the input cell puts into the pin, limiter on

* SUPPLY AND CONTROLS
* Receive at 24 dB, so the limiter is on and its pair joins the clamp to the pin.
Vdd vdd 0 {vdd}
Vaz az 0 0
Vazb azb 0 {vdd}
Vga ga 0 0

* PIN
* Held at vss through a 0 V source whose current a 1 Ohm transresistance reads out,
* so the output noise in V/rtHz is the short-circuit noise current in A/rtHz.
Vsense inp 0 0
Hread read 0 Vsense 1
Rload read 0 1meg noisy=0

* A source for the analysis' input reference, not used
Vref_input dummy 0 dc 0 ac 1
Rdummy dummy 0 1k noisy=0

Xdut inp az azb ga vdd 0 nilecho_input

.control
noise v(read) Vref_input dec 50 1meg 20meg
setplot previous
let density = onoise_spectrum
let f = frequency
let k = 0
let worst = 0
let count = 0
while k < length(f)
  if f[k] >= 2.5e6
    if f[k] <= 7.5e6
      if density[k] > worst
        let worst = density[k]
      end
      let count = count + 1
    end
  end
  let k = k + 1
end
echo "points = $&count"
if count > 10
  let noise_pa = worst * 1e12
  echo "noise_pa = $&noise_pa"
else
  echo "input_noise: $&count points in the band"
end
.endc
.end
