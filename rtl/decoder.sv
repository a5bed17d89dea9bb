module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    logic [14:0] therm_next;

    for (genvar k = 0; k < 15; k++) begin : segment
        assign therm_next[k] = code[7:4] > k;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_next;
            bin   <= code[3:0];
        end
    end

endmodule
