jitter: tap 8 rms jitter estimate from .noise of the line, each stage held at its output crossing

* SUPPLY
vdd VDD 0 {vdd}

* TAP LOADS
* one phase latch with its clock tied low, the bus (a 5 x 5 um MIM, 53 fF at tt) and the core's wire estimate
.subckt jit_tapload tap VDD VSS
xlatch tap VSS q qb VDD VSS dll_latch
xbus   tap VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwire  tap VSS 8f
.ends jit_tapload

* detector input buffer, same devices as the line's tap dummy
.subckt jit_detbuf in VDD VSS
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.94 as=1.94 pd=13.98 ps=13.98
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends jit_detbuf

* REFERENCE, 125 MHz, 50 Ohm, 100 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rref ref_src REF 50
xrefbuf REF clkin VDD 0 dll_refbuf
cwclk clkin 0 4f

* LINE
vctrl vctrl 0 0.75 ac 1
xline clkin vctrl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbp vbn VDD 0 dll_vcdl
cwvbp vbp 0 10f
cwvbn vbn 0 10f
xdet0 tap0 VDD 0 jit_detbuf
xdet8 tap8 VDD 0 jit_detbuf
xload0 tap0 VDD 0 jit_tapload
xload1 tap1 VDD 0 jit_tapload
xload2 tap2 VDD 0 jit_tapload
xload3 tap3 VDD 0 jit_tapload
xload4 tap4 VDD 0 jit_tapload
xload5 tap5 VDD 0 jit_tapload
xload6 tap6 VDD 0 jit_tapload
xload7 tap7 VDD 0 jit_tapload
xload8 tap8 VDD 0 jit_tapload

* MID-EDGE BIAS
* Stage k is held as it is at its output crossing: input tap at the rail that
* turns it on (vin), output tap at VDD/2 (vout). Holding input and output equal
* instead leaves the switches in weak inversion at ss_cold, far below the
* starved current. v(icur) is the current into vout, 1 V per A.
vin inhold 0 dc 0 ac 1
vout outhold 0 {vdd/2}
hcur icur 0 vout 1
rin0 tap0 inhold 1e15 noisy=0
rin1 tap1 inhold 1e15 noisy=0
rin2 tap2 inhold 1e15 noisy=0
rin3 tap3 inhold 1e15 noisy=0
rin4 tap4 inhold 1e15 noisy=0
rin5 tap5 inhold 1e15 noisy=0
rin6 tap6 inhold 1e15 noisy=0
rin7 tap7 inhold 1e15 noisy=0
rout1 tap1 outhold 1e15 noisy=0
rout2 tap2 outhold 1e15 noisy=0
rout3 tap3 outhold 1e15 noisy=0
rout4 tap4 outhold 1e15 noisy=0
rout5 tap5 outhold 1e15 noisy=0
rout6 tap6 outhold 1e15 noisy=0
rout7 tap7 outhold 1e15 noisy=0
rout8 tap8 outhold 1e15 noisy=0
choldp vbp 0 1a
choldn vbn 0 1a

* BIAS INJECTION
* Small DC currents into vbp and vbn give the line's gain to each node with the
* mirror running. Forcing the nodes instead would remove the switching kickback
* on them and move the line off lock.
iinjp 0 vbp 0
iinjn 0 vbn 0

* DELAY FROM BIAS
* v(dbias) is a*v(vbp) + b*v(vbn) in seconds, a and b set from the line's gains
ebiasp dbiasp 0 vbp 0 0
ebiasn dbias dbiasp vbn 0 0

.csparam supply = {vdd}

.control
let half = supply/2
let lower = 0.45*supply
let upper = 0.55*supply
let period = 8n
let vnow = 0.85
let vlast = 0
let dnow = 0
let missnow = 0
let misslast = 0
let tries = 0
let sloperise = vector(9)
let slopefall = vector(9)

* LOCK SEARCH
* Secant steps on vctrl until the rising edge takes one period from tap 0 to
* tap 8. The search starts fast and works on period/D, which is close to linear
* in vctrl, because a line much slower than lock loses the second tap 8 edge.
* Slopes are taken on the second rising and falling edge of every tap.
while abs(dnow - period) > 2p
  let tries = tries + 1
  if tries > 10
    echo "jitter: no lock in 10 steps, vctrl = $&vnow"
    quit 1
  end
  alter vctrl = $&vnow
  tran 20p 28n
  set runplot = $curplot
  meas tran delay trig v(tap0) val=half rise=2 targ v(tap8) val=half rise=2 > /dev/null
  foreach k 1 2 3 4 5 6 7 8
    meas tran rise$k trig v(tap$k) val=lower rise=2 targ v(tap$k) val=upper rise=2 > /dev/null
    meas tran fall$k trig v(tap$k) val=upper fall=2 targ v(tap$k) val=lower fall=2 > /dev/null
  end
  setplot const
  let dnow = 0
  let dnow = {$runplot}.delay
  if dnow le 0
    echo "jitter: no tap 8 edge at vctrl = $&vnow"
    quit 1
  end
  foreach k 1 2 3 4 5 6 7 8
    let sloperise[$k] = 0
    let slopefall[$k] = 0
    let sloperise[$k] = (upper - lower)/{$runplot}.rise$k
    let slopefall[$k] = (upper - lower)/{$runplot}.fall$k
  end
  destroy all
  let misslast = missnow
  let missnow = period/dnow - 1
  if tries = 1
    let vnext = vnow - 0.05
  else
    let vnext = vnow - missnow*(vnow - vlast)/(missnow - misslast)
  end
  if abs(vnext - vnow) > 0.15
    let vnext = vnow + 0.15*(vnext - vnow)/abs(vnext - vnow)
  end
  let vlast = vnow
  let vnow = vnext
end
let vlock = vlast
alter vctrl = $&vlock
foreach k 1 2 3 4 5 6 7 8
  if sloperise[$k] le 0
    echo "jitter: no slope at tap $k"
    quit 1
  end
  if slopefall[$k] le 0
    echo "jitter: no slope at tap $k"
    quit 1
  end
end

* LINE GAIN TO VBP AND VBN
* The delay and both node voltages are taken with 0.5 uA either way into each
* node, and a, b solve D = a*vbp + b*vbn for each edge.
let injp = vector(4)*0
let injn = vector(4)*0
let injp[0] = -0.5u
let injp[1] = 0.5u
let injn[2] = -0.5u
let injn[3] = 0.5u
let rising = vector(4)
let falling = vector(4)
let atvbp = vector(4)
let atvbn = vector(4)
foreach case 0 1 2 3
  let currentp = injp[$case]
  let currentn = injn[$case]
  alter iinjp = $&currentp
  alter iinjn = $&currentn
  tran 20p 28n
  set runplot = $curplot
  meas tran drise trig v(tap0) val=half rise=2 targ v(tap8) val=half rise=2 > /dev/null
  meas tran dfall trig v(tap0) val=half fall=2 targ v(tap8) val=half fall=2 > /dev/null
  let vbpstart = v(vbp)[0]
  let vbnstart = v(vbn)[0]
  setplot const
  let rising[$case] = 0
  let falling[$case] = 0
  let rising[$case] = {$runplot}.drise
  let falling[$case] = {$runplot}.dfall
  let atvbp[$case] = {$runplot}.vbpstart
  let atvbn[$case] = {$runplot}.vbnstart
  destroy all
  if rising[$case] le 0
    echo "jitter: no rising tap 8 edge with current into vbp or vbn"
    quit 1
  end
  if falling[$case] le 0
    echo "jitter: no falling tap 8 edge with current into vbp or vbn"
    quit 1
  end
end
alter iinjp = 0
alter iinjn = 0
let pp = atvbp[1] - atvbp[0]
let pn = atvbn[1] - atvbn[0]
let np = atvbp[3] - atvbp[2]
let nn = atvbn[3] - atvbn[2]
let det = pp*nn - pn*np
let riseinp = rising[1] - rising[0]
let riseinn = rising[3] - rising[2]
let fallinp = falling[1] - falling[0]
let fallinn = falling[3] - falling[2]
let gainpup = (riseinp*nn - pn*riseinn)/det
let gainnup = (pp*riseinn - np*riseinp)/det
let gainpdn = (fallinp*nn - pn*fallinn)/det
let gainndn = (pp*fallinn - np*fallinp)/det

* STAGE NOISE
* The current noise charges the tap during the ramp T = (VDD/2)/slope, so its
* spectrum is weighted by 4 sin^2(pi f T)/(2 pi f)^2 and the result divided by
* the stage current squared. Above f = 1/T the sin^2 is replaced by its mean of
* 2, which the log grid cannot resolve. Below 1 MHz the loop tracks the delay.
alter choldp = 1
alter choldn = 1
let stagerise = vector(9)
let stagefall = vector(9)
foreach k 1 2 3 4 5 6 7 8
  let before = $k - 1
  set before = "$&before"
  alter rin$before = 1
  alter rout$k = 1
  foreach edge 0 1
    let level = supply*$edge
    alter vin = $&level
    if $edge = 0
      let ramp = half/sloperise[$k]
    else
      let ramp = half/slopefall[$k]
    end
    op
    set runplot = $curplot
    let istage = abs(i(vout))
    setplot const
    let current = 0
    let current = {$runplot}.istage
    destroy all
    noise v(icur) vin dec 20 1k 100G
    setplot previous
    set spectrum = $curplot
    let f = frequency
    let n = length(f)
    let x = pi*f*ramp
    let y = onoise_spectrum^2/(2*pi*f)^2*(4*sin(x)^2*(x lt pi) + 2*(x ge pi))*(f ge 1meg)
    let var = mean((y[1,n-1] + y[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n-1)/2
    setplot const
    let part = 0
    let part = {$spectrum}.var/current^2
    destroy all
    if part le 0
      echo "jitter: no noise from stage $k"
      quit 1
    end
    if $edge = 0
      let stagerise[$k] = part
    else
      let stagefall[$k] = part
    end
  end
  alter rin$before = 1e15
  alter rout$k = 1e15
end
alter vin = 0
let stageup = 0
let stagedn = 0
foreach k 1 3 5 7
  let stageup = stageup + stagefall[$k]
  let stagedn = stagedn + stagerise[$k]
end
foreach k 2 4 6 8
  let stageup = stageup + stagerise[$k]
  let stagedn = stagedn + stagefall[$k]
end

* BIAS NOISE
* The loop tracks bias noise below about 1 MHz and the line averages it over
* one period, hence the high-pass and the sinc^2 weight. The taps rest at the
* rails here, as they do between edges.
alter choldp = 1a
alter choldn = 1a
let bias = vector(2)
let gainp = vector(2)
let gainn = vector(2)
let gainp[0] = gainpup
let gainp[1] = gainpdn
let gainn[0] = gainnup
let gainn[1] = gainndn
foreach edge 0 1
  let gp = gainp[$edge]
  let gn = gainn[$edge]
  alter ebiasp gain = $&gp
  alter ebiasn gain = $&gn
  noise v(dbias) vctrl dec 20 1k 100G
  setplot previous
  set spectrum = $curplot
  let f = frequency
  let n = length(f)
  let x = pi*f*period
  let y = onoise_spectrum^2*(sin(x)/x)^2*(f ge 1meg)
  let var = mean((y[1,n-1] + y[0,n-2])*(f[1,n-1] - f[0,n-2]))*(n-1)/2
  setplot const
  let bias[$edge] = 0
  let bias[$edge] = {$spectrum}.var
  destroy all
  if bias[$edge] le 0
    echo "jitter: no bias noise"
    quit 1
  end
end
let biasup = bias[0]
let biasdn = bias[1]

* LINE GAIN TO VCTRL
* rising edge, from a, b and the mirror's DC gains, as a check on a and b
op
set runplot = $curplot
let vbpstart = v(vbp)
let vbnstart = v(vbn)
setplot const
let vbpa = {$runplot}.vbpstart
let vbna = {$runplot}.vbnstart
destroy all
alter vctrl = $&vlock + 10m
op
set runplot = $curplot
let vbpstart = v(vbp)
let vbnstart = v(vbn)
setplot const
let gainline = ({$runplot}.vbpstart - vbpa)/10m*gainpup + ({$runplot}.vbnstart - vbna)/10m*gainnup
destroy all

* FIGURES
* tap8_jitter_ps is an estimate from .noise and edge slopes, not a transient-noise
* run. Stage and bias parts add in squares, over the worse of tap 8 rising (up)
* and falling (dn).
let totalup = stageup + biasup
let totaldn = stagedn + biasdn
let stage = stageup
let biasjit = biasup
let total = totalup
if totaldn > totalup
  let stage = stagedn
  let biasjit = biasdn
  let total = totaldn
end
let vctrl_lock_v = vlock
let line_gain_ns_per_v = abs(gainline)/1n
let stage_jitter_ps = sqrt(stage)/1p
let bias_jitter_ps = sqrt(biasjit)/1p
let tap8_jitter_ps = sqrt(total)/1p
echo "tap 8 jitter is an estimate from .noise, not a transient-noise run"
print vctrl_lock_v line_gain_ns_per_v stage_jitter_ps bias_jitter_ps tap8_jitter_ps
.endc
.end
