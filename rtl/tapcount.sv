// tapcount: counts the divider's tap (fb/4, 62.5 MHz at lock) over a window of WIN logic cycles.
//
// A 125 MHz clock cannot sample 62.5 MHz edges, so the counter runs in the tap's own domain:
// the window's start and stop are toggles that cross into it through two flip-flops each (the
// same path, so the window keeps its length to one tap cycle), and the frozen count crosses back
// qualified by a done flag that copies the stop toggle once the count is frozen (a handshake:
// the count is still for many cycles before and after done changes).
//
// At lock the tap runs at f_vco / 128 = f_ref / 4 and clk at f_ref / 2, so a window of 256 logic
// cycles counts 128 taps (one count = 0.78 %) for any reference.
// A tap that does not answer within two windows (no done) gives timeout, never a count.
module tapcount #(
    parameter int WIN = 256,   // logic cycles per window: 2.048 us at 125 MHz, 128 counts at lock
    parameter int CW  = 9      // count width: up to 511, beyond any band (saturates)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          tap,       // the tap's own clock (asynchronous to clk)
    input  logic          start,     // pulse: begin a window (ignored while busy)
    input  logic          abort,     // pulse: drop the window in progress (its user changed)
    output logic          busy,
    output logic          valid,     // pulse: count holds the window's result
    output logic          timeout,   // pulse: no answer from the tap domain in two windows
    output logic [CW-1:0] count
);
    // ---- logic (clk) side
    typedef enum logic [1:0] {T_IDLE, T_RUN, T_WAIT} tstate_t;
    tstate_t st;
    logic [10:0] timer;            // up to 2 WIN
    logic st_tgl, sp_tgl;          // window start and stop, as toggles into the tap domain
    logic done_s;                  // the tap domain's done flag, synchronised
    logic done_t;                  // tap domain: the last stop toggle it has answered
    logic [CW-1:0] frozen;         // tap domain: the count of the last window

    sync2 u_done (.clk(clk), .rst_n(rst_n), .d(done_t), .q(done_s));

    assign busy = (st != T_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st      <= T_IDLE;
            timer   <= '0;
            st_tgl  <= 1'b0;
            sp_tgl  <= 1'b0;
            valid   <= 1'b0;
            timeout <= 1'b0;
            count   <= '0;
        end else begin
            valid   <= 1'b0;
            timeout <= 1'b0;
            if (abort) st <= T_IDLE;
            else case (st)
                T_IDLE: if (start) begin
                    st_tgl <= ~st_tgl;
                    timer  <= '0;
                    st     <= T_RUN;
                end
                T_RUN: begin
                    timer <= timer + 1'b1;
                    if (timer == 11'(WIN - 1)) begin
                        sp_tgl <= ~sp_tgl;
                        st     <= T_WAIT;
                    end
                end
                default: begin // T_WAIT
                    timer <= timer + 1'b1;
                    if (done_s == sp_tgl) begin
                        count <= frozen;           // still since done changed (handshake)
                        valid <= 1'b1;
                        st    <= T_IDLE;
                    end else if (timer >= 11'(2 * WIN - 1)) begin
                        timeout <= 1'b1;
                        st      <= T_IDLE;
                    end
                end
            endcase
        end
    end

    // ---- tap side: its own reset release, start and stop synchronised, the counter
    logic [1:0] trst;
    logic tap_rst_n;
    always_ff @(posedge tap or negedge rst_n) begin
        if (!rst_n) trst <= 2'b00;
        else        trst <= {trst[0], 1'b1};
    end
    assign tap_rst_n = trst[1];

    logic st_m, st_s, st_seen, sp_m, sp_s, counting;
    logic [CW-1:0] cnt;
    always_ff @(posedge tap or negedge tap_rst_n) begin
        if (!tap_rst_n) begin
            st_m <= 1'b0; st_s <= 1'b0; st_seen <= 1'b0;
            sp_m <= 1'b0; sp_s <= 1'b0;
            counting <= 1'b0;
            cnt      <= '0;
            frozen   <= '0;
            done_t   <= 1'b0;
        end else begin
            st_m <= st_tgl; st_s <= st_m;
            sp_m <= sp_tgl; sp_s <= sp_m;
            // a stop is taken before a start that comes with it (the stop of a dropped window,
            // then the next window's start): the new window is never cut by an old stop
            if (sp_s != done_t) begin              // window stops: freeze, then answer
                counting <= 1'b0;                  // the tap periods from the start edge to this one
                frozen   <= (cnt == {CW{1'b1}}) ? cnt : cnt + 1'b1;
                done_t   <= sp_s;
            end else if (st_s != st_seen) begin    // window starts
                st_seen  <= st_s;
                counting <= 1'b1;
                cnt      <= '0;
            end else if (counting && cnt != {CW{1'b1}}) begin
                cnt <= cnt + 1'b1;
            end
        end
    end
endmodule
