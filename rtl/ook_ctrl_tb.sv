// ----------------------------------------------------------------------------
// ook_ctrl_tb.sv  self-checking testbench of ook_ctrl
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ook_ctrl_tb;

    localparam time STEP   = 10ns;
    localparam time SETTLE = 5ns;
    localparam int  SHOWN  = 10;

    logic en, range, sout;
    wire  chip, on, onb, fast, fastb;

    ook_ctrl dut (
        .en    (en),
        .range (range),
        .sout  (sout),
        .chip  (chip),
        .on    (on),
        .onb   (onb),
        .fast  (fast),
        .fastb (fastb)
    );

    // ---------------------------------------------------------------- checker
    string      path;
    int         file, status;
    int         checks, failures, unknowns, wrong;
    bit         in_reset;
    logic [2:0] inputs;
    logic [4:0] expected, outputs;

    assign outputs = {chip, on, onb, fast, fastb};

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no vector file: give +vectors=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // The reset test lasts while EN has stayed low since time zero.
        in_reset = 1'b1;
        while (!$feof(file)) begin
            status = $fscanf(file, "%b %b\n", inputs, expected);
            if (status != 2)
                $fatal(1, "unreadable line after %0d vectors in %s", checks, path);
            {en, range, sout} = inputs;
            if (en !== 1'b0)
                in_reset = 1'b0;
            #SETTLE;

            checks++;
            wrong = 0;
            foreach (outputs[index]) begin
                if (in_reset && $isunknown(outputs[index]))
                    unknowns++;
                else if (outputs[index] !== expected[index])
                    wrong++;
            end
            if (in_reset && $isunknown(outputs) && unknowns <= SHOWN)
                $display("unknown output in reset at vector %0d: en range sout %b, chip on onb fast fastb %b",
                         checks, inputs, outputs);
            if (wrong != 0) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch at vector %0d: en range sout %b, chip on onb fast fastb %b, expected %b",
                             checks, inputs, outputs, expected);
            end
            #(STEP - SETTLE);
        end
        $fclose(file);

        if (checks == 0)
            $fatal(1, "no vector in %s", path);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
