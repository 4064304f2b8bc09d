// Well and substrate tap, no logic.
module JU_TAP ();
endmodule
