// Window comparator on vctrl, evaluated on every new piece of vctrl

`timescale 1s / 1fs

module fairtap_vwin (
    input  real  vctrl,
    input  int   vctrl_updates,
    output logic vlow,
    output logic vhigh,
    output logic vguard
);

    always @(vctrl_updates) begin
        vlow   = vctrl < fairtap_model_pkg::vlo;
        vguard = vctrl < fairtap_model_pkg::vguard;
        vhigh  = vctrl > fairtap_model_pkg::vhi;
    end

endmodule
