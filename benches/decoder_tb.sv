`timescale 1ns / 1ps

module decoder_tb;

    localparam real PERIOD = 303.0;
    localparam int RANDOM_CYCLES = 2000;
    localparam int RESET_EVENTS = 40;

    logic        clk;
    logic        rst_n;
    logic [7:0]  code;
    logic [14:0] therm;
    logic [3:0]  bin;

    logic [14:0] expected_therm;
    logic [3:0]  expected_bin;

    int failures = 0;
    int vectors = 0;
    int reset_unknowns = 0;
    int reset_checks = 0;
    int seed = 1;

    decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .therm (therm),
        .bin   (bin)
    );

    // reference model, which shifts ones in rather than comparing
    function automatic logic [14:0] thermometer(input logic [3:0] upper);
        logic [14:0] lines = '0;
        for (int count = 0; count < upper; count++)
            lines = {lines[13:0], 1'b1};
        return lines;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            expected_therm <= '0;
            expected_bin   <= '0;
        end else begin
            expected_therm <= thermometer(code[7:4]);
            expected_bin   <= code[3:0];
        end
    end

    // checks
    function automatic int unknown_bits();
        int count = 0;
        for (int k = 0; k < 15; k++)
            if ($isunknown(therm[k])) count++;
        for (int k = 0; k < 4; k++)
            if ($isunknown(bin[k])) count++;
        return count;
    endfunction

    task automatic compare(input string where);
        vectors++;
        reset_unknowns += unknown_bits();
        if (therm !== expected_therm || bin !== expected_bin) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t (%s): code %0d, therm %b bin %b, expected %b %b",
                         $realtime, where, code, therm, bin, expected_therm, expected_bin);
        end
    endtask

    task automatic check_reset(input string where);
        int unknown;
        reset_checks++;
        unknown = unknown_bits();
        reset_unknowns += unknown;
        if (unknown > 0)
            $display("unknown output at %0t (%s): therm %b bin %b", $realtime, where, therm, bin);
        if (therm !== '0 || bin !== '0) begin
            failures++;
            $display("reset not held at %0t (%s): therm %b bin %b", $realtime, where, therm, bin);
        end
    endtask

    // one cycle, with the code changed a quarter period after the edge
    task automatic cycle(input logic [7:0] next_code);
        @(posedge clk);
        #1;
        if (rst_n === 1'b1) compare("clocked");
        else check_reset("clocked in reset");
        #(PERIOD / 4 - 1);
        code = next_code;
    endtask

    // reset asserted at a random point between edges, held over 0 to 3 edges and
    // released at least 10 ns ahead of the next one
    task automatic reset_pulse();
        int edges;
        real offset;

        edges = $unsigned($random(seed)) % 4;
        offset = 5.0 + ($unsigned($random(seed)) % 195);

        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        #1;
        check_reset("assertion");

        repeat (edges) begin
            @(posedge clk);
            code = $random(seed);
            #1;
            check_reset("edge in reset");
        end

        #($unsigned($random(seed)) % 90 + 2);
        rst_n = 1'b1;
        #1;
        check_reset("release");
    endtask

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with reset asserted and the clock still low
        rst_n = 1'bx;
        code = 8'bx;
        #5;
        rst_n = 1'b0;
        #(PERIOD / 4);
        check_reset("power-up before the first edge");
        code = 8'd0;

        @(posedge clk);
        #1;
        check_reset("power-up edge");
        #(PERIOD / 4);
        rst_n = 1'b1;

        // every code, rising then falling
        for (int value = 0; value < 256; value++)
            cycle(value[7:0]);
        for (int value = 255; value >= 0; value--)
            cycle(value[7:0]);

        // random codes with resets among them
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            cycle($random(seed));
            if (count % (RANDOM_CYCLES / RESET_EVENTS) == 17)
                reset_pulse();
        end

        // a pulse that ends before the next edge
        @(posedge clk);
        #(PERIOD / 8);
        code = 8'hff;
        @(posedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(PERIOD / 8);
        check_reset("short pulse");
        rst_n = 1'b1;
        #(PERIOD / 8);
        check_reset("after short pulse");
        cycle(8'h00);
        cycle(8'h00);

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
