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
Vpb   pinb  0     dc {vcm_in}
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

* A second copy leaves its summing node free for the noise run.
Vfin  finp  0     dc {vcm_in} ac 1
Vfinn finn  0     dc {vcm_in}
Vfout fout  0     dc {vcm_out}
Vfoun foutn 0     dc {vcm_out}
Xfree finp finn fsum fsumn fout foutn 0 network_block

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

noise v(fsum) vfin dec 10 100 100meg
setplot previous
write network_noise.raw onoise_spectrum
.endc
.end
