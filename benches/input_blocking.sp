Nilecho input_blocking: current beyond Rin that the cell draws from a 1 V echo with limiter and discharge off

* SUPPLY AND CONTROLS
* Receive at -12 dB, so the limiter's gates and the discharge pair's gates are
* both on their common nodes.
Vdd vdd 0 {vdd}
Vaz az 0 0
Vazb azb 0 {vdd}
Vga ga 0 {vdd}

* ECHO SOURCE
* The transducer's 2 kOhm, and a 0 V source that reads the pin current
Vs src 0 dc 1.1 sin(0 1.1 5meg 0)
Rs src sense 2k
Vsense sense inp 0

Xdut inp az azb ga vdd 0 nilecho_input

.control
* RIN FROM A DC POINT
* At the echo's positive peak nothing but Rin conducts, so the same level gives
* Rin with its own voltage coefficient.
op
let rin = v(inp) / i(vsense)
let rin_kohm = rin / 1e3
echo "rin_kohm = $&rin_kohm"
set rin_ohm = "$&rin"

* TEN CYCLES OF THE ECHO
save inp vsense#branch
tran 0.25n 2u 0 0.25n
let excess = i(vsense) - v(inp) / $rin_ohm
let slope = deriv(v(inp))
let excess_peak_ua = 1e6 * vecmax(abs(excess))
echo "excess_peak_ua = $&excess_peak_ua"

* EXCESS AT THE PIN'S EXTREMES
* The slope is zero there, so no charge current of the pin's capacitance is
* counted and what is left is conduction.
* A failed measurement keeps its last time, so only later times are counted.
let block = 0
let count = 0
let last = 0
let k = 1
while k <= 20
  meas tran t_extreme when slope=0 cross=$&k
  meas tran i_extreme find excess at=t_extreme
  if t_extreme > last
    let count = count + 1
    let last = t_extreme
  end
  if abs(i_extreme) > block
    let block = abs(i_extreme)
  end
  let k = k + 1
end
let block_ua = 1e6 * block
echo "extremes = $&count"

* Fewer extremes would leave block at a low value that passes, so the figure is
* printed only when all twenty were found.
if count = 20
  echo "block_ua = $&block_ua"
else
  echo "input_blocking: $&count of 20 extremes found"
end
.endc
.end
