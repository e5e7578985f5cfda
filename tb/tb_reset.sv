`timescale 1ps/1fs
// tb_reset: thulc8_logic's outputs are never unknown (x or z): under reset with no clock yet
// (as at power-up: the reset comes from vdda before clk runs), through 4000 cycles of random
// status inputs, taps and register writes (fixed seed), and across a reset in the middle.
// Prints FAIL lines and last "failures = N".
module tb_reset;
    logic       clk = 0, tap = 0, rst_n;
    logic       phase_ok = 0, vi_lo = 0, vi_hi = 0, pgood_v = 0, pgood_d = 0, refs_ready = 0;
    logic [3:0] addr = 0;
    logic [7:0] wdata = 0;
    logic       we = 0;
    wire  [7:0] rdata, status;
    wire  [6:0] bank;
    wire  [4:0] tail;
    wire        en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco, en_cp, hold_vi, locked, lol;
    integer     failures = 0, seed = 1, n;
    logic       run_clk = 0, run_tap = 0;

    thulc8_logic dut (.*);

    wire [48:0] outs = {rdata, status, bank, tail, en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d,
                        en_vco, en_cp, hold_vi, locked, lol};

    task automatic check_known(input string when);
        // a reduction: Icarus 13's $isunknown misreads concatenations wider than 32 bits
        if ((^outs) === 1'bx) begin
            failures = failures + 1;
            $display("FAIL %s: unknown output %b", when, outs);
        end
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        if ({en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco, en_cp, hold_vi, locked, lol} !==
            11'b000100001_00 || status !== 8'd0 || bank !== 7'd64) begin
            failures = failures + 1;
            $display("FAIL %s: not the reset values: %b status %b bank %0d", when,
                     {en_bias, en_refs, fast, byp, en_ldo_v, en_ldo_d, en_vco, en_cp, hold_vi, locked, lol},
                     status, bank);
        end
    endtask

    always #4000 if (run_clk) clk = ~clk;                 // 125 MHz
    always #8123 if (run_tap) tap = ~tap;                 // ~61.5 MHz, not related to clk

    initial begin
        rst_n = 1'b0;
        #1000;
        check_reset_values("under reset, no clock");
        run_clk = 1;
        run_tap = 1;
        repeat (8) @(posedge clk);
        check_reset_values("under reset, clock running");
        @(negedge clk) rst_n = 1'b1;
        for (n = 0; n < 4000; n = n + 1) begin
            @(negedge clk);
            check_known($sformatf("cycle %0d", n));
            // status inputs move at random, rarely (each a slow analog level)
            if ($urandom(seed) % 64 == 0) phase_ok   = ~phase_ok;
            if ($urandom(seed) % 128 == 0) vi_lo     = ~vi_lo;
            if ($urandom(seed) % 128 == 0) vi_hi     = ~vi_hi;
            if (n > 50) begin
                pgood_v    = ($urandom(seed) % 512) != 0;
                pgood_d    = ($urandom(seed) % 512) != 0;
                refs_ready = ($urandom(seed) % 512) != 0;
            end
            addr  = $urandom(seed);
            wdata = $urandom(seed);
            we    = ($urandom(seed) % 16) == 0;
            if (n == 2000) begin
                #1234 rst_n = 1'b0;                          // asynchronous, between edges
                #1000 check_reset_values("reset in the middle");
                @(negedge clk) rst_n = 1'b1;
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
