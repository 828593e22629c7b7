// ------------------------------------------------------------------
// otp_ctrl.v
// Access sequencer of the otp16 eFuse macro
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module otp_ctrl #(
    parameter real T_MODE       = 10.0,
    parameter real T_LOAD       = 5.0,
    parameter real T_SENSE      = 20.0,
    parameter real T_SENSE_TEST = 40.0,
    parameter real T_HOLD       = 5.0,
    parameter real T_RELEASE    = 5.0
) (
    input  wire ACCESS,
    input  wire PE,
    input  wire T1,
    input  wire T2,
    output reg  PGM_EN,
    output reg  WLEN_RD,
    output reg  LOAD_N,
    output reg  LOAD_T,
    output reg  BL_PCG,
    output reg  SAENB
);

    integer access_id = 0;
    reg     releasing;

    // ------------------------------------------------------------------
    // End sequence
    // ------------------------------------------------------------------

    // Runs whenever ACCESS is not high, also from power-up, so the
    // outputs reach standby from any register state. It is never cut
    // short by a new ACCESS edge, and an access sampled while it runs
    // is ignored.
    always begin
        wait (ACCESS !== 1'b1);
        releasing = 1'b1;
        PGM_EN    = 1'b0;
        SAENB     = 1'b1;
        #(T_HOLD);
        WLEN_RD   = 1'b0;
        LOAD_N    = 1'b0;
        LOAD_T    = 1'b0;
        #(T_RELEASE);
        BL_PCG    = 1'b1;
        releasing = 1'b0;
        wait (ACCESS === 1'b1);
    end

    // ------------------------------------------------------------------
    // Mode window and read start
    // ------------------------------------------------------------------

    // Each ACCESS edge starts a new access number, which cancels every
    // timer of the previous one.
    always @(negedge ACCESS) access_id = access_id + 1;

    // An unknown ACCESS starts no access, because its return to 0 would
    // not run the end sequence.
    always @(posedge ACCESS) begin
        access_id = access_id + 1;
        if (ACCESS === 1'b1)
            fork
                start_access(access_id);
            join_none
    end

    task automatic start_access(input integer id);
        reg test;
        begin
            #(T_MODE);
            if (id == access_id && !releasing && ACCESS === 1'b1) begin
                if (PE === 1'b0) begin
                    PGM_EN = 1'b1;
                end else if (PE === 1'b1 && T1 === ~T2 && (T2 === 1'b0 || T2 === 1'b1)) begin
                    test    = T2;
                    BL_PCG  = 1'b0;
                    WLEN_RD = 1'b1;
                    #(T_LOAD);
                    if (id == access_id) begin
                        LOAD_N = ~test;
                        LOAD_T = test;
                        if (test)
                            #(T_SENSE_TEST);
                        else
                            #(T_SENSE);
                        if (id == access_id)
                            SAENB = 1'b0;
                    end
                end
            end
        end
    endtask

endmodule
