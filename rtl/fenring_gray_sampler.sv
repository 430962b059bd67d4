module fenring_gray_sampler #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;

    fenring_sync #(.WIDTH(WIDTH)) sync (
        .clk  (clk),
        .rst_n(rst_n),
        .in   (gray),
        .out  (gray_sync)
    );

    always_comb begin
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            binary[bit_index] = ^(gray_sync >> bit_index);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= binary;
    end

endmodule
