// ----------------------------------------------------------------------------
// ook_ctrl.sv  enable and range decode, chip gate
// ----------------------------------------------------------------------------

module ook_ctrl (
    input  logic en,
    input  logic range,
    input  logic sout,
    output logic chip,
    output logic on,
    output logic onb,
    output logic fast,
    output logic fastb
);

    // enable levels
    assign on    = en;
    assign onb   = ~en;

    // range levels, fast only while enabled
    assign fastb = ~(en & range);
    assign fast  = ~fastb;

    // chip gate, held low while disabled
    assign chip  = sout & en;

endmodule
