// lockdet: lock and loss-of-lock detection, on tapcount windows run back to back while the loop
// is closed (en high), and on the lockwin cell's phase_ok (UP and DN both narrower than ~400 ps).
//
// Lock: a window's count is TARGET +- 1 (the VCO at 32 f_ref within 0.8 %) and phase_ok has been
// high for the last POK_RUN cycles (64, 0.5 us). A window that ends otherwise while not locked
// gives fail (the sequencer then re-centres, or re-searches if the count says the band is wrong).
// Loss of lock is armed only once locked: a window is a miss if its count is off by more than one
// or phase_ok was low for MISS_LOW cycles of it or more (half the window); lol needs MISSES
// windows missed in a row, so one disturbed window (a reference step, a burst) keeps lock.
module lockdet #(
    parameter int TARGET   = 128,
    parameter int POK_RUN  = 64,
    parameter int MISS_LOW = 128,
    parameter int MISSES   = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,          // the loop is closed: run windows
    input  logic       phase_ok_s,  // synchronised
    input  logic       tc_busy,
    input  logic       tc_valid,
    input  logic [8:0] tc_count,
    output logic       tc_start,
    output logic       locked,
    output logic       lol,         // pulse: lock lost
    output logic       fail,        // pulse: a window ended without lock (not yet locked)
    output logic [8:0] last_count
);
    logic [6:0] run_c;     // consecutive cycles of phase_ok, saturating at 127
    logic [8:0] low_c;     // cycles of this window with phase_ok low
    logic [1:0] miss_c;    // windows missed in a row while locked
    logic       count_ok;
    logic       miss;

    assign count_ok = (tc_count >= 9'(TARGET - 1)) && (tc_count <= 9'(TARGET + 1));
    assign miss     = !count_ok || (low_c >= 9'(MISS_LOW));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_c      <= '0;
            low_c      <= '0;
            miss_c     <= '0;
            tc_start   <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
            fail       <= 1'b0;
            last_count <= '0;
        end else begin
            tc_start <= 1'b0;
            lol      <= 1'b0;
            fail     <= 1'b0;
            run_c    <= !phase_ok_s ? 7'd0 : (run_c == 7'd127 ? run_c : run_c + 1'b1);
            if (!en) begin
                locked <= 1'b0;
                miss_c <= '0;
                low_c  <= '0;
            end else begin
                if (!phase_ok_s && low_c != 9'h1ff) low_c <= low_c + 1'b1;
                if (tc_valid) begin
                    last_count <= tc_count;
                    low_c      <= '0;
                    if (!locked) begin
                        if (count_ok && run_c >= 7'(POK_RUN)) locked <= 1'b1;
                        else                                  fail   <= 1'b1;
                    end else if (miss) begin
                        if (miss_c == 2'(MISSES - 1)) begin
                            locked <= 1'b0;
                            lol    <= 1'b1;
                            miss_c <= '0;
                        end else begin
                            miss_c <= miss_c + 1'b1;
                        end
                    end else begin
                        miss_c <= '0;
                    end
                end else if (!tc_busy && !tc_start) begin
                    tc_start <= 1'b1;        // the next window, back to back
                    low_c    <= '0;
                end
            end
        end
    end
endmodule
