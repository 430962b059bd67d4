    function automatic void report(input string name, input bit ok, input string detail);
        cases++;
        if (!ok) failures++;
        $display("case %s: %s, %s", name, ok ? "pass" : "FAIL", detail);
    endfunction

    // bus, driven on the falling edge
    task automatic write_register(input logic [2:0] where, input logic [7:0] value);
        @(negedge clk_ref);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [7:0] value);
        @(negedge clk_ref);
        addr = where;
        @(negedge clk_ref);
        @(negedge clk_ref);
        value = rdata;
    endtask
