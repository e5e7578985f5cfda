`timescale 1ps/1fs
// div_rn: the feedback divider (/32: two CML /2 and three TSPC /2) and the tap (a TSPC /4 of fb),
// as real edges. The loop calls fb_edge() when 32 VCO cycles have passed since the last fb edge;
// fb is a 1 ns pulse there and tap toggles on every second fb edge (tap = fb / 4, 62.5 MHz at
// lock). tap_mode: 0 working, 1 absent (held low), 2 half rate (fb / 8: a /4 stage that skips).
// All of it is on vddd: while vddd is off there are no edges, and the count starts afresh on
// its return (the loop restarts its 32-cycle count).
module div_rn (
    input  logic       vddd_ok,
    input  logic [1:0] tap_mode,
    output logic       fb,
    output logic       tap
);
    integer nfb;

    initial begin
        fb = 0; tap = 0; nfb = 0;
    end

    // vddd off: no edges, and the level shifters (lvl_up) read 0
    task automatic power_off();
        fb  = 0;
        tap = 0;
    endtask

    task automatic fb_edge();
        if (vddd_ok) begin
            fb  = 1;
            fb <= #1000 1'b0;
            nfb = nfb + 1;
            case (tap_mode)
                2'd0:    if (nfb % 2 == 0) tap = ~tap;
                2'd2:    if (nfb % 4 == 0) tap = ~tap;
                default: tap = 1'b0;
            endcase
        end
    endtask
endmodule
