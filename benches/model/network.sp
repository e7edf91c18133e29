elbamp model block run, feedback network and mixer source
* ---------------------------------------------------------------------------
* network.sp  resistor curves, capacitors and noise of R1 and R2
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include mixer.inc
.include core_op.inc

* Each resistor is swept across the swing that it sees in the channel, with
* its other end held at the summing node's operating point.
Vpin  inp   pinb  dc 0
Vpb   pinb  0     dc {vcm_in} ac 0
Vnin  inn   0     dc {vcm_in}
Vsum  sump  0     dc {vcm_in} ac 0
Vsmn  sumn  0     dc {vcm_in}
Vout  outn  outb  dc 0 ac 0
Vob   outb  0     dc {vcm_out}
Vouo  outp  0     dc {vcm_out}
Xnet  inp inn sump sumn outp outn 0 network_block

* mixer source into its pin, pin held
Vsrc  source srcb dc 0
Vsb   srcb  0     dc {vcm_in}
Vpad  pad   0     dc {vcm_in} ac 0
Xmix  source pad 0 mixer

* The noise currents of R1 and R2 are read where the held pin and output
* take them, each turned into a voltage by a noiseless CCVS, because the
* model places each one across its own resistor.
Hr1   nr1   0     vpin  1
Hr2   nr2   0     vout  1

.subckt network_block inp inn sump sumn outp outn vss
Xnet inp inn sump sumn outp outn vss elbamp_network
.ends network_block

.control
dc vpin -0.3 0.3 10m
let r1_current = -i(vpin)
wrdata network_r1.txt r1_current

dc vout -1.2 1.2 10m
let r2_current = -i(vout)
wrdata network_r2.txt r2_current

dc vsrc -0.3 0.3 10m
let source_current = -i(vsrc)
wrdata network_source.txt source_current

* C2 from the output side, then the whole summing node
alter vout acmag = 1
ac lin 1 1meg 1meg
let c2 = imag(i(vsum)) / (2 * pi * 1e6)
print c2
alter vout acmag = 0
alter vsum acmag = 1
ac lin 1 1meg 1meg
let csum = -imag(i(vsum)) / (2 * pi * 1e6)
print csum
alter vsum acmag = 0
alter vpad acmag = 1
ac lin 1 1meg 1meg
let cpin = -imag(i(vpad)) / (2 * pi * 1e6)
print cpin

alter vpad acmag = 0
alter vpb acmag = 1
noise v(nr1) vpb dec 10 100 100meg
setplot previous
let r1_noise = onoise_spectrum
write network_r1_noise.raw r1_noise
noise v(nr2) vpb dec 10 100 100meg
setplot previous
let r2_noise = onoise_spectrum
write network_r2_noise.raw r2_noise
.endc
.end
