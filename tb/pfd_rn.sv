`timescale 1ps/1fs
// pfd_rn: the tri-state detector and the lockwin cell, on edge times (s).
//
// A ref edge sets UP, an fb edge sets DN, and whichever comes second ends the pulse (the reset
// delay, equal on both, is left out: it cancels in the pumps). The signed width is the edge
// error e = t_fb - t_ref (UP: fb late, e > 0). A second ref edge while UP is still high (or fb
// while DN) is a cycle slip. lockwin: phase_ok is 1 while the last pulse was narrower than
// OK_S (400 ps) and no slip came after it. All of it is on vddd: off, no pulses and phase_ok 0.
module pfd_rn (
    input  logic vddd_ok,
    output logic phase_ok
);
    localparam real OK_S = 400e-12;
    logic up, dn;
    real  t_up, t_dn;
    real  e_last;          // the last edge error (s)
    real  t_last_pulse;    // when it ended (s)
    integer slips;

    initial begin
        up = 0; dn = 0; phase_ok = 0; slips = 0; e_last = 0.0; t_last_pulse = 0.0;
    end

    function automatic integer dir();
        dir = up ? 1 : (dn ? -1 : 0);
    endfunction

    task automatic pulse_done(input real e, input real t);
        e_last       = e;
        t_last_pulse = t;
        phase_ok     = (e < OK_S) && (e > -OK_S);
    endtask

    task automatic ref_edge(input real t);
        if (!vddd_ok) begin
            up = 0; dn = 0; phase_ok = 0;
        end else if (dn) begin
            dn = 0;
            pulse_done(-(t - t_dn), t);
        end else if (up) begin
            slips = slips + 1;
            phase_ok = 0;
        end else begin
            up = 1;
            t_up = t;
        end
    endtask

    task automatic fb_edge(input real t);
        if (!vddd_ok) begin
            up = 0; dn = 0; phase_ok = 0;
        end else if (up) begin
            up = 0;
            pulse_done(t - t_up, t);
        end else if (dn) begin
            slips = slips + 1;
            phase_ok = 0;
        end else begin
            dn = 1;
            t_dn = t;
        end
    endtask

    task automatic power_off();
        up = 0; dn = 0; phase_ok = 0;
    endtask
endmodule
