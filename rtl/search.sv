// search: the band (bank code) and its binary search, MSB first.
//
// Code 0 is the highest frequency, code 127 the lowest. For each bit from b6 down, the trial code
// (bits found so far, this bit set) is counted over one tapcount window with vi held at vmid
// (hold_vi = 1, pumps off: the sequencer holds them while the search runs). A count of TARGET
// (128) or more means the VCO is at or above 32 f_ref in the trial band, so the band sought is
// this one or lower in frequency: the bit is kept. Seven windows give the code; its error is at
// most one count (0.78 %) plus one step (0.2 %), which the centring then takes out.
// After the search the band moves only by load (band override, or a new search) and by one
// step at a time (centring).
module search #(
    parameter int SETTLE = 4,     // logic cycles after a code change before counting (bank settles in ns)
    parameter int TARGET = 128    // the count at lock
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,        // pulse: search from scratch
    input  logic       abort,     // pulse: stop a search (tap timed out, rail lost)
    input  logic       load,      // pulse: take load_code as the band
    input  logic [6:0] load_code,
    input  logic       step_up,   // pulse: one band lower in frequency (code + 1)
    input  logic       step_dn,   // pulse: one band higher in frequency (code - 1)
    input  logic       tc_valid,
    input  logic [8:0] tc_count,
    output logic       tc_start,  // pulse: count this trial
    output logic [6:0] code,      // the band in force (the trial while searching)
    output logic       busy,
    output logic       done,      // pulse: search ended, code final
    output logic       end_code   // the last search ended at code 0 or 127 (out of range)
);
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT} sstate_t;
    sstate_t st;
    logic [6:0] found;     // bits decided so far
    logic [2:0] bitn;      // the bit under trial
    logic [2:0] wait_c;

    assign busy = (st != S_IDLE);

    // the bits after this trial: at or above 32 f_ref in the trial band (code), keep the bit
    logic [6:0] kept;
    assign kept = (tc_count >= 9'(TARGET)) ? code : found;

    // the trial code: bits found, the trial bit set
    function automatic logic [6:0] with_bit(input logic [6:0] c, input logic [2:0] b);
        with_bit = c | (7'd1 << b);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= S_IDLE;
            found    <= '0;
            bitn     <= 3'd6;
            wait_c   <= '0;
            code     <= 7'd64;      // mid band until the search has run
            tc_start <= 1'b0;
            done     <= 1'b0;
            end_code <= 1'b0;
        end else begin
            tc_start <= 1'b0;
            done     <= 1'b0;
            if (abort) begin
                st <= S_IDLE;
            end else begin
                case (st)
                    S_IDLE: begin
                        if (go) begin
                            found    <= '0;
                            bitn     <= 3'd6;
                            code     <= with_bit(7'd0, 3'd6);
                            wait_c   <= '0;
                            end_code <= 1'b0;
                            st       <= S_SETTLE;
                        end else if (load) begin
                            code <= load_code;
                        end else if (step_up && code != 7'd127) begin
                            code <= code + 1'b1;
                        end else if (step_dn && code != 7'd0) begin
                            code <= code - 1'b1;
                        end
                    end
                    S_SETTLE: begin
                        wait_c <= wait_c + 1'b1;
                        if (wait_c == 3'(SETTLE - 1)) begin
                            tc_start <= 1'b1;
                            st       <= S_COUNT;
                        end
                    end
                    default: begin // S_COUNT
                        if (tc_valid) begin
                            found  <= kept;
                            wait_c <= '0;
                            if (bitn == 3'd0) begin
                                code     <= kept;
                                end_code <= (kept == 7'd0) || (kept == 7'd127);
                                done     <= 1'b1;
                                st       <= S_IDLE;
                            end else begin
                                bitn <= bitn - 1'b1;
                                code <= with_bit(kept, bitn - 1'b1);
                                st   <= S_SETTLE;
                            end
                        end
                    end
                endcase
            end
        end
    end
endmodule
