// project cells that salto_ctrl instantiates, drawn in xschem
(* blackbox *)
module salto_por (
    output POR_N
);
endmodule
