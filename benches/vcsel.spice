* bench vcsel: junction, series resistance and capacitance behind pad and bond wire
* vf is the anode voltage at 5 mA. eg equal to the junction voltage at 5 mA keeps vf the same at
* every temperature, because the ideal-diode drift then cancels.
.subckt salto_vcsel PAD K vf=2.8
.param vj = {vf - 5m*50}
.param isat = {5m/exp(vj/(2*0.0258520))}
cpad PAD K 0.3p
lbond PAD bw 1n
rbond bw A 0.31
rs A J 50
cj J K 0.5p
vjunc J jm 0
dj jm K dvcsel
.model dvcsel d(is={isat} n=2 eg={vj} xti=0 cjo=0 tnom=27)
.ends salto_vcsel
