// sync2: two flip-flops that bring an asynchronous level into clk's domain.
// Used for every status input of the logic (tap domain handshakes, phase_ok, vi_lo, vi_hi,
// pgood_v, pgood_d, refs_ready). Resets to 0: a status that is not yet known reads as "not ready".
module sync2 #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
