mixer_noise mixer noise figure estimate from .noise with the switch pair frozen at its balanced point
* ngspice has no periodic noise analysis and its devices are silent in transient, so the figures
* are estimates. With the pair frozen the small-signal path does not translate frequency.
* benches/mixer_noise.py therefore takes the tail noise of each band about the first and third
* LO harmonic to the IF with the coefficients of a hard-switched pair (2/pi and 2/(3 pi)), weights
* the noise that enters through the switch bases by the mean of the pair's shot-noise gain over
* one LO period, and counts the IF tank in full. nf_dsb_db takes the source noise of the rf and
* image bands as the input noise, and nf_ssb_db that of the rf band alone, so the image band's
* source noise counts as added noise and the SSB figure lies about 3 dB above the DSB one.
.include ../ip/rxfe_coil.spice
.include ../ip/rxfe_mixer.spice
.include ../ip/rxfe_lobuf.spice
.include sources.inc
.param vdd=1.5 rng=0 code=6 lo=0 rsource=50

* The core sets vb and vblo. The mixer's rf port is driven from rsource in place of lna_out,
* which keeps its own load coil. 50 ohm lies near the real part of the LNA's output impedance
* in LP, which the deck prints.
xcore vcclna vcc 0 rfin lgin base emit lna_out iref range trim3 trim2 trim1 trim0 vb vb vblo bp rxfe_lna_core
xmixer vcc 0 rf rfsh lop lon ifp ifn ifc vb range rxfe_mixer
xlobuf vcc 0 loin lop lon vblo rxfe_lobuf
xlg lgin base rxfe_coil l=1.35n f0=5.8g
xls emit 0 rxfe_coil l=0.22n f0=5.8g
xlload vcclna lna_out rxfe_coil l=0.7n f0=5.8g
xlrf rfsh 0 rxfe_coil l=10n f0=5.8g
xlifp ifp ifc rxfe_coil l=15n f0=644meg
xlifn ifn ifc rxfe_coil l=15n f0=644meg
rrfin rfin 0 50

* The if load and both source resistors are noiseless, because their noise belongs to the
* next stage and to the generators. The 290 K noise of rsource is added back in the figure.
rload ifp ifn 1k noisy=0
cload ifp ifn 0.3p
vsrc src 0 dc 0 ac 1
rsrc src rf {rsource} noisy=0

* LO at 0 V holds the pair at its balanced point. The LO reaches the switch bases only through
* coupling capacitors, so both bases sit on their own 7.5 kohm feed from vcc. The lo parameter
* switches on the -5 dBm LO for one short transient that measures its swing at the bases.
vlo losrc 0 dc 0 sin(0 {lo} 5152meg)
rlo losrc loin 50 noisy=0

* test currents, open except in their own ac run
icmp 0 ifp dc 0 ac 0
icmn 0 ifn dc 0 ac 0
idiff ifn ifp dc 0 ac 0
ilna 0 lna_out dc 0 ac 0

* probes
bcm cm 0 v=0.5*(v(ifp)+v(ifn))
btemp celsius 0 v=temper

.control
set filetype=ascii

* balanced point
op
let temp_c = v(celsius)
let vb4 = v(xmixer.b4)
let vb5 = v(xmixer.b5)
let ic4_ma = @q.xmixer.xq4.qnpn13g2[ic]*1e3
let ic5_ma = @q.xmixer.xq5.qnpn13g2[ic]*1e3
echo "mixer_temp_c $&temp_c"
let rs = @rsrc[resistance]
echo "mixer_rsource_ohm $&rs"
echo "balanced point: switch bases $&vb4 V and $&vb5 V, collectors $&ic4_ma mA and $&ic5_ma mA"
echo "mixer_switch_ma $&ic4_ma $&ic5_ma"
destroy all

* lo swing at the switch bases over the last three lo periods
alterparam lo=0.35566
reset
tran 2p 3.2n 0 2p
let swing = v(xmixer.b4)-v(xmixer.b5)
let late = time ge 2.6n
let lo_amp = (vecmax(swing*late-1e3*(1-late))-vecmin(swing*late+1e3*(1-late)))/2
echo "mixer_lo_amplitude_v $&lo_amp"
destroy all
alterparam lo=0
reset

* lna output impedance at 5.8 GHz
alter vsrc acmag=0
alter ilna acmag=1
ac lin 1 5.8g 5.8g
let zre = real(v(lna_out))
let zim = imag(v(lna_out))
echo "zout_lna_re_ohm = $&zre"
echo "zout_lna_im_ohm = $&zim"
alter ilna acmag=0
destroy all

* Tail current in each band, from the common-mode voltage of ifp and ifn driven by the source
* and by a test current of 1 A split between both nodes. Noise at the same probe, less the IF
* side, is the tail noise.
set bands = ( rf image rf3 image3 )
set frequencies = ( 5.796e9 4.508e9 16.1e9 14.812e9 )
set orders = ( 1 1 3 3 )
let index = 0
foreach band $bands
  let index = index+1
  set frequency = $frequencies[$&index]
  set order = $orders[$&index]

  alter vsrc acmag=1
  ac lin 1 $frequency $frequency
  let signal = mag(v(cm))
  set signal = "$&signal"
  destroy all
  alter vsrc acmag=0
  alter icmp acmag=0.5
  alter icmn acmag=0.5
  ac lin 1 $frequency $frequency
  let zcm = mag(v(cm))
  set zcm = "$&zcm"
  destroy all
  alter icmp acmag=0
  alter icmn acmag=0
  alter vsrc acmag=1
  echo "mixer_band $band $frequency $order $signal $zcm"

  noise v(cm) vsrc lin 1 $frequency $frequency 1
  write mixer_noise_$band all
  destroy all
end

* differential if impedance and the if noise of the frozen pair
alter vsrc acmag=0
alter idiff acmag=1
ac lin 1 644e6 644e6
let zdd = mag(v(ifp,ifn))
set zdd = "$&zdd"
destroy all
alter idiff acmag=0
alter vsrc acmag=1
echo "mixer_if $zdd"
noise v(ifp,ifn) vsrc lin 1 644e6 644e6 1
write mixer_noise_if all
.endc
.end
