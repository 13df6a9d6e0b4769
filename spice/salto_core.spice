.subckt salto_core VDDP VDD VSS CLKP EN LOOP_ON VREF IBOTA SENSE VDDOD IFLR
xpump VDDP VDD VSS CLKP EN vg vc VDDOD IFLR VREF fli salto_pump
xfeedback VDDP VDD VSS VDDOD SENSE VREF IBOTA LOOP_ON vg fli salto_feedback
.ends salto_core
