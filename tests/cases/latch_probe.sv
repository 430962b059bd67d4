module latch_probe (
    input  logic enable,
    input  logic data,
    output logic held
);

    always_latch begin
        if (enable) held = data;
    end

endmodule
