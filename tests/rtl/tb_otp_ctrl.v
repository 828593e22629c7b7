// ------------------------------------------------------------------
// tb_otp_ctrl.v
// Self-checking testbench of the otp16 access sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------
// Edge log of one sequencer
// ------------------------------------------------------------------

// Bit order of outs: PGM_EN, WLEN_RD, LOAD_N, LOAD_T, BL_PCG, SAENB.
module edge_log #(
    parameter real T_MODE       = 10.0,
    parameter real T_LOAD       = 5.0,
    parameter real T_SENSE      = 20.0,
    parameter real T_SENSE_TEST = 40.0,
    parameter real T_HOLD       = 5.0,
    parameter real T_RELEASE    = 5.0
) (
    input wire [5:0] outs
);

    localparam DEPTH      = 64;
    localparam PGM_EN     = 0;
    localparam WLEN_RD    = 1;
    localparam LOAD_N     = 2;
    localparam LOAD_T     = 3;
    localparam BL_PCG     = 4;
    localparam SAENB      = 5;
    localparam PROGRAM    = 1;
    localparam NORMAL     = 2;
    localparam TEST       = 3;
    localparam real SLACK = 0.0005;

    realtime seen_time  [0:6*DEPTH-1];
    reg      seen_value [0:6*DEPTH-1];
    integer  seen_count [0:5];
    realtime want_time  [0:6*DEPTH-1];
    reg      want_value [0:6*DEPTH-1];
    integer  want_count [0:5];
    integer  errors   = 0;
    integer  overflow = 0;
    integer  index;

    function string output_name(input integer bit_index);
        case (bit_index)
            PGM_EN:  output_name = "PGM_EN";
            WLEN_RD: output_name = "WLEN_RD";
            LOAD_N:  output_name = "LOAD_N";
            LOAD_T:  output_name = "LOAD_T";
            BL_PCG:  output_name = "BL_PCG";
            default: output_name = "SAENB";
        endcase
    endfunction

    // Recording
    initial
        for (index = 0; index < 6; index = index + 1) begin
            seen_count[index] = 0;
            want_count[index] = 0;
        end

    task record(input integer bit_index, input reg value);
        begin
            if (seen_count[bit_index] < DEPTH) begin
                seen_time[bit_index*DEPTH + seen_count[bit_index]]  = $realtime;
                seen_value[bit_index*DEPTH + seen_count[bit_index]] = value;
                seen_count[bit_index] = seen_count[bit_index] + 1;
            end else
                overflow = overflow + 1;
        end
    endtask

    always @(outs[PGM_EN])  record(PGM_EN,  outs[PGM_EN]);
    always @(outs[WLEN_RD]) record(WLEN_RD, outs[WLEN_RD]);
    always @(outs[LOAD_N])  record(LOAD_N,  outs[LOAD_N]);
    always @(outs[LOAD_T])  record(LOAD_T,  outs[LOAD_T]);
    always @(outs[BL_PCG])  record(BL_PCG,  outs[BL_PCG]);
    always @(outs[SAENB])   record(SAENB,   outs[SAENB]);

    task clear;
        begin
            for (index = 0; index < 6; index = index + 1) begin
                seen_count[index] = 0;
                want_count[index] = 0;
            end
            overflow = 0;
        end
    endtask

    function realtime edge_time(input integer bit_index, input integer number);
        edge_time = seen_time[bit_index*DEPTH + number];
    endfunction

    // Expected edges
    task want(input integer bit_index, input reg value, input realtime at);
        begin
            want_time[bit_index*DEPTH + want_count[bit_index]]  = at;
            want_value[bit_index*DEPTH + want_count[bit_index]] = value;
            want_count[bit_index] = want_count[bit_index] + 1;
        end
    endtask

    // Edges of one access from ACCESS rising (rise) to ACCESS falling
    // (fall) in the given mode, as the pin description states them.
    task expect_access(input integer mode, input realtime rise, input realtime fall);
        realtime start, load_on, sense;
        integer  load;
        begin
            start   = rise + T_MODE;
            load_on = start + T_LOAD;
            sense   = load_on + (mode == TEST ? T_SENSE_TEST : T_SENSE);
            load    = mode == TEST ? LOAD_T : LOAD_N;
            if (mode == PROGRAM && fall > start) begin
                want(PGM_EN, 1'b1, start);
                want(PGM_EN, 1'b0, fall);
            end else if ((mode == NORMAL || mode == TEST) && fall > start) begin
                want(BL_PCG, 1'b0, start);
                want(WLEN_RD, 1'b1, start);
                if (fall > load_on)
                    want(load, 1'b1, load_on);
                if (fall > sense) begin
                    want(SAENB, 1'b0, sense);
                    want(SAENB, 1'b1, fall);
                end
                want(WLEN_RD, 1'b0, fall + T_HOLD);
                if (fall > load_on)
                    want(load, 1'b0, fall + T_HOLD);
                want(BL_PCG, 1'b1, fall + T_HOLD + T_RELEASE);
            end
        end
    endtask

    // Comparison
    task fail(input string name, input string message);
        begin
            $display("ERROR %s: %s", name, message);
            errors = errors + 1;
        end
    endtask

    task check(input string name);
        integer bit_index, number, slot;
        begin
            if (overflow > 0)
                fail(name, $sformatf("%0d edges past the log depth", overflow));
            for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1) begin
                if (seen_count[bit_index] != want_count[bit_index])
                    fail(name, $sformatf("%s has %0d edges, expected %0d",
                                         output_name(bit_index), seen_count[bit_index],
                                         want_count[bit_index]));
                for (number = 0; number < seen_count[bit_index] && number < want_count[bit_index];
                     number = number + 1) begin
                    slot = bit_index*DEPTH + number;
                    if (seen_value[slot] !== want_value[slot]
                        || seen_time[slot] < want_time[slot] - SLACK
                        || seen_time[slot] > want_time[slot] + SLACK)
                        fail(name, $sformatf("%s edge %0d to %b at %0.3f ns, expected to %b at %0.3f ns",
                                             output_name(bit_index), number + 1, seen_value[slot],
                                             seen_time[slot], want_value[slot], want_time[slot]));
                end
            end
        end
    endtask

endmodule

// ------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------

module tb_otp_ctrl;

    localparam real T_MODE       = 10.0;
    localparam real T_LOAD       = 5.0;
    localparam real T_SENSE      = 20.0;
    localparam real T_SENSE_TEST = 40.0;
    localparam real T_HOLD       = 5.0;
    localparam real T_RELEASE    = 5.0;
    localparam real T_END        = T_HOLD + T_RELEASE;
    localparam real T_MODE_SHORT = 4.0;
    localparam real T_MODE_LONG  = 24.0;
    localparam real SETUP        = 2.0;
    localparam real HOLD         = 1.0;
    localparam real STEP         = 0.001;
    localparam real GAP          = 40.0;
    localparam real READ_WIDTH   = 80.0;
    localparam real SIM_LIMIT    = 100000.0;
    localparam [5:0] STANDBY     = 6'b110000;

    localparam PGM_EN  = 0;
    localparam WLEN_RD = 1;
    localparam LOAD_N  = 2;
    localparam LOAD_T  = 3;
    localparam BL_PCG  = 4;
    localparam SAENB   = 5;
    localparam NONE    = 0;
    localparam PROGRAM = 1;
    localparam NORMAL  = 2;
    localparam TEST    = 3;

    reg ACCESS = 1'b0;
    reg PE     = 1'b1;
    reg T1     = 1'b1;
    reg T2     = 1'b0;
    reg ACCESS_SHORT = 1'b0;
    reg ACCESS_LONG  = 1'b0;

    wire [5:0] outs;
    wire [5:0] outs_short;
    wire [5:0] outs_long;

    integer  errors = 0;
    integer  cases  = 0;
    string   name;
    string   only;
    realtime rise, fall, rise_next, fall_next;
    integer  bit_index;

    // ------------------------------------------------------------------
    // Sequencers
    // ------------------------------------------------------------------

    otp_ctrl #(
        .T_MODE(T_MODE), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) dut (
        .ACCESS(ACCESS), .PE(PE), .T1(T1), .T2(T2),
        .PGM_EN(outs[PGM_EN]), .WLEN_RD(outs[WLEN_RD]), .LOAD_N(outs[LOAD_N]),
        .LOAD_T(outs[LOAD_T]), .BL_PCG(outs[BL_PCG]), .SAENB(outs[SAENB])
    );

    edge_log #(
        .T_MODE(T_MODE), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) log (.outs(outs));

    // A mode window shorter than the end sequence, so that a mode sample
    // can fall while the end sequence still runs.
    otp_ctrl #(
        .T_MODE(T_MODE_SHORT), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) dut_short (
        .ACCESS(ACCESS_SHORT), .PE(PE), .T1(T1), .T2(T2),
        .PGM_EN(outs_short[PGM_EN]), .WLEN_RD(outs_short[WLEN_RD]), .LOAD_N(outs_short[LOAD_N]),
        .LOAD_T(outs_short[LOAD_T]), .BL_PCG(outs_short[BL_PCG]), .SAENB(outs_short[SAENB])
    );

    edge_log #(
        .T_MODE(T_MODE_SHORT), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) log_short (.outs(outs_short));

    // A mode window longer than the end sequence, so that the sample of a
    // short ACCESS pulse falls after its end sequence has finished.
    otp_ctrl #(
        .T_MODE(T_MODE_LONG), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) dut_long (
        .ACCESS(ACCESS_LONG), .PE(PE), .T1(T1), .T2(T2),
        .PGM_EN(outs_long[PGM_EN]), .WLEN_RD(outs_long[WLEN_RD]), .LOAD_N(outs_long[LOAD_N]),
        .LOAD_T(outs_long[LOAD_T]), .BL_PCG(outs_long[BL_PCG]), .SAENB(outs_long[SAENB])
    );

    edge_log #(
        .T_MODE(T_MODE_LONG), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
        .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
    ) log_long (.outs(outs_long));

    // ------------------------------------------------------------------
    // Case framework
    // ------------------------------------------------------------------

    function [5:0] levels(input reg pgm_en, input reg wlen_rd, input reg load_n,
                          input reg load_t, input reg bl_pcg, input reg saenb);
        levels = {saenb, bl_pcg, load_t, load_n, wlen_rd, pgm_en};
    endfunction

    task fail(input string message);
        begin
            $display("ERROR %s: %s", name, message);
            errors = errors + 1;
        end
    endtask

    task begin_case(input string case_name);
        begin
            name  = case_name;
            cases = cases + 1;
            if (outs !== STANDBY || outs_short !== STANDBY || outs_long !== STANDBY)
                fail($sformatf("outputs %b, %b, %b before the case, expected standby %b",
                               outs, outs_short, outs_long, STANDBY));
            log.clear;
            log_short.clear;
            log_long.clear;
        end
    endtask

    task end_case;
        begin
            #(GAP);
            if (outs !== STANDBY || outs_short !== STANDBY || outs_long !== STANDBY)
                fail($sformatf("outputs %b, %b, %b after the case, expected standby %b",
                               outs, outs_short, outs_long, STANDBY));
            log.check(name);
            log_short.check(name);
            log_long.check(name);
        end
    endtask

    task expect_levels(input string where, input [5:0] expected);
        begin
            if (outs !== expected)
                fail($sformatf("%s outputs %b, expected %b (bits SAENB BL_PCG LOAD_T LOAD_N WLEN_RD PGM_EN)",
                               where, outs, expected));
        end
    endtask

    task mode_pins(input reg pe, input reg t1, input reg t2);
        begin
            PE = pe;
            T1 = t1;
            T2 = t2;
        end
    endtask

    function integer mode_of(input reg pe, input reg t1, input reg t2);
        if (pe === 1'b0)
            mode_of = PROGRAM;
        else if (pe === 1'b1 && t1 === 1'b1 && t2 === 1'b0)
            mode_of = NORMAL;
        else if (pe === 1'b1 && t1 === 1'b0 && t2 === 1'b1)
            mode_of = TEST;
        else
            mode_of = NONE;
    endfunction

    // One access of the given width with the mode pins set before it.
    task access(input realtime width);
        begin
            rise = $realtime;
            ACCESS = 1'b1;
            #(width);
            fall = $realtime;
            ACCESS = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------
    // Mode cases
    // ------------------------------------------------------------------

    // Every output level in every phase of an access in one mode.
    task case_mode(input string case_name, input reg pe, input reg t1, input reg t2);
        integer  mode;
        reg      test;
        realtime sense;
        begin
            begin_case(case_name);
            mode_pins(pe, t1, t2);
            mode  = mode_of(pe, t1, t2);
            test  = mode == TEST;
            sense = test ? T_SENSE_TEST : T_SENSE;
            #(GAP);
            rise = $realtime;
            ACCESS = 1'b1;

            #(T_MODE - STEP);
            expect_levels("end of the mode window", STANDBY);
            #(2*STEP);
            if (mode == PROGRAM)
                expect_levels("after the mode sample", levels(1, 0, 0, 0, 1, 1));
            else if (mode == NONE)
                expect_levels("after the mode sample", STANDBY);
            else
                expect_levels("after the mode sample", levels(0, 1, 0, 0, 0, 1));
            #(T_LOAD - 2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("before the load", levels(0, 1, 0, 0, 0, 1));
            #(2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("after the load", levels(0, 1, !test, test, 0, 1));
            #(sense - 2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("before SAENB", levels(0, 1, !test, test, 0, 1));
            #(2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("after SAENB", levels(0, 1, !test, test, 0, 0));
            #(READ_WIDTH - T_MODE - T_LOAD - sense - STEP);

            fall = $realtime;
            ACCESS = 1'b0;
            #(STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("after ACCESS falls", levels(0, 1, !test, test, 0, 1));
            else
                expect_levels("after ACCESS falls", STANDBY);
            #(T_HOLD - 2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("before the hold ends", levels(0, 1, !test, test, 0, 1));
            #(2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("after the hold", levels(0, 0, 0, 0, 0, 1));
            #(T_RELEASE - 2*STEP);
            if (mode == NORMAL || mode == TEST)
                expect_levels("before the release", levels(0, 0, 0, 0, 0, 1));
            #(2*STEP);
            expect_levels("after the release", STANDBY);

            log.expect_access(mode, rise, fall);
            end_case;
        end
    endtask

    // Order of the read edges at the start and at the end.
    task case_read_order(input string case_name, input reg test);
        integer  load;
        realtime precharge_off, word_on, load_on, sense_on, sense_off, word_off, load_off, precharge_on;
        begin
            begin_case(case_name);
            mode_pins(1'b1, !test, test);
            load = test ? LOAD_T : LOAD_N;
            #(GAP);
            access(READ_WIDTH);
            #(T_END + 1.0);
            if (log.seen_count[BL_PCG] != 2 || log.seen_count[WLEN_RD] != 2
                || log.seen_count[load] != 2 || log.seen_count[SAENB] != 2)
                fail("read edges missing, order not checked");
            else begin
                precharge_off = log.edge_time(BL_PCG, 0);
                precharge_on  = log.edge_time(BL_PCG, 1);
                word_on       = log.edge_time(WLEN_RD, 0);
                word_off      = log.edge_time(WLEN_RD, 1);
                load_on       = log.edge_time(load, 0);
                load_off      = log.edge_time(load, 1);
                sense_on      = log.edge_time(SAENB, 0);
                sense_off     = log.edge_time(SAENB, 1);
                if (precharge_off != word_on)
                    fail("BL_PCG falls apart from WLEN_RD rising");
                if (!(word_on < load_on && load_on < sense_on))
                    fail("start order is not WLEN_RD, load, SAENB");
                if (!(sense_off < word_off && word_off < precharge_on))
                    fail("end order is not SAENB, WLEN_RD, BL_PCG");
                if (word_off != load_off)
                    fail("load falls apart from WLEN_RD");
            end
            log.expect_access(test ? TEST : NORMAL, rise, fall);
            end_case;
        end
    endtask

    // Mode pins moving after the sample move no output.
    task case_pins_move(input string case_name, input reg pe, input reg t1, input reg t2);
        integer count;
        begin
            begin_case(case_name);
            mode_pins(pe, t1, t2);
            #(GAP);
            rise = $realtime;
            ACCESS = 1'b1;
            #(T_MODE + HOLD);
            for (count = 0; count < 60; count = count + 1) begin
                mode_pins(count % 2 ? pe : !pe, count % 3 ? t1 : !t1, count % 5 ? t2 : !t2);
                #(1.0);
            end
            mode_pins(pe, t1, t2);
            #(READ_WIDTH - T_MODE - HOLD - 60.0);
            fall = $realtime;
            ACCESS = 1'b0;
            log.expect_access(mode_of(pe, t1, t2), rise, fall);
            end_case;
        end
    endtask

    // ------------------------------------------------------------------
    // Mode sample cases
    // ------------------------------------------------------------------

    // ACCESS and the mode pins change in the same time step, in either
    // order of the statements.
    task case_access_with_pins(input string case_name, input reg pe_before, input reg pe_after,
                               input reg access_first);
        begin
            begin_case(case_name);
            mode_pins(pe_before, 1'b1, 1'b0);
            #(GAP);
            rise = $realtime;
            if (access_first) begin
                ACCESS = 1'b1;
                PE = pe_after;
            end else begin
                PE = pe_after;
                ACCESS = 1'b1;
            end
            #(READ_WIDTH);
            fall = $realtime;
            ACCESS = 1'b0;
            log.expect_access(mode_of(pe_after, 1'b1, 1'b0), rise, fall);
            end_case;
        end
    endtask

    // The mode pins change at a time after ACCESS rises. A change before
    // the sample selects the new mode, a later one the old mode.
    task case_pins_settle(input string case_name, input reg pe_before, input reg t1_before,
                          input reg t2_before, input reg pe_after, input reg t1_after,
                          input reg t2_after, input realtime delay);
        begin
            begin_case(case_name);
            mode_pins(pe_before, t1_before, t2_before);
            #(GAP);
            rise = $realtime;
            ACCESS = 1'b1;
            #(delay);
            mode_pins(pe_after, t1_after, t2_after);
            #(READ_WIDTH - delay);
            fall = $realtime;
            ACCESS = 1'b0;
            if (delay < T_MODE)
                log.expect_access(mode_of(pe_after, t1_after, t2_after), rise, fall);
            else
                log.expect_access(mode_of(pe_before, t1_before, t2_before), rise, fall);
            end_case;
        end
    endtask

    // Mode pins set for the sample and changed to something else while
    // the read runs, before ACCESS falls.
    task case_pins_drop(input string case_name, input reg test, input realtime delay);
        begin
            begin_case(case_name);
            mode_pins(1'b1, !test, test);
            #(GAP);
            rise = $realtime;
            ACCESS = 1'b1;
            #(delay);
            if (test)
                T2 = 1'b0;
            else
                T1 = 1'b0;
            #(READ_WIDTH - delay);
            fall = $realtime;
            ACCESS = 1'b0;
            log.expect_access(test ? TEST : NORMAL, rise, fall);
            end_case;
        end
    endtask

    // ------------------------------------------------------------------
    // ACCESS timing cases
    // ------------------------------------------------------------------

    task case_pulse(input string case_name, input reg pe, input realtime width);
        begin
            begin_case(case_name);
            mode_pins(pe, 1'b1, 1'b0);
            #(GAP);
            access(width);
            log.expect_access(mode_of(pe, 1'b1, 1'b0), rise, fall);
            end_case;
        end
    endtask

    // Two accesses with ACCESS low for the given time between them.
    task case_two_accesses(input string case_name, input reg test_first, input reg test_second,
                           input realtime width, input realtime low);
        begin
            begin_case(case_name);
            mode_pins(1'b1, !test_first, test_first);
            #(GAP);
            access(width);
            rise_next = rise;
            fall_next = fall;
            mode_pins(1'b1, !test_second, test_second);
            #(low);
            access(READ_WIDTH);
            log.expect_access(test_first ? TEST : NORMAL, rise_next, fall_next);
            log.expect_access(test_second ? TEST : NORMAL, rise, fall);
            end_case;
        end
    endtask

    task case_pulse_long_window(input string case_name, input reg pe, input realtime width);
        begin
            begin_case(case_name);
            mode_pins(pe, 1'b1, 1'b0);
            #(GAP);
            rise = $realtime;
            ACCESS_LONG = 1'b1;
            #(width);
            fall = $realtime;
            ACCESS_LONG = 1'b0;
            #(T_MODE_LONG);
            log_long.expect_access(mode_of(pe, 1'b1, 1'b0), rise, fall);
            end_case;
        end
    endtask

    // ACCESS rises again while the end sequence of the sequencer with
    // the short mode window runs. The second access is ignored when its
    // sample falls before the end sequence has finished.
    task case_short_window(input string case_name, input realtime low);
        realtime first_rise, first_fall;
        begin
            begin_case(case_name);
            mode_pins(1'b1, 1'b1, 1'b0);
            #(GAP);
            first_rise = $realtime;
            ACCESS_SHORT = 1'b1;
            #(READ_WIDTH);
            first_fall = $realtime;
            ACCESS_SHORT = 1'b0;
            #(low);
            rise = $realtime;
            ACCESS_SHORT = 1'b1;
            #(READ_WIDTH);
            fall = $realtime;
            ACCESS_SHORT = 1'b0;
            log_short.expect_access(NORMAL, first_rise, first_fall);
            if (low + T_MODE_SHORT > T_END)
                log_short.expect_access(NORMAL, rise, fall);
            end_case;
        end
    endtask

    // ------------------------------------------------------------------
    // Power-up cases
    // ------------------------------------------------------------------

    // Every output register state and both values of releasing. ACCESS of
    // each copy starts high through its declaration, so every process of
    // the copy waits until the state is deposited. ACCESS then falls in
    // the same time step, because the sequencer copies would otherwise
    // start their end sequences before the deposit.
    integer power_up_errors = 0;
    integer power_up_done   = 0;

    genvar copy;
    generate
        for (copy = 0; copy < 128; copy = copy + 1) begin : power_up
            localparam [6:0] START = copy;

            reg        access = 1'b1;
            wire [5:0] state_outs;
            realtime   last_change [0:5];
            integer    position;

            otp_ctrl #(
                .T_MODE(T_MODE), .T_LOAD(T_LOAD), .T_SENSE(T_SENSE),
                .T_SENSE_TEST(T_SENSE_TEST), .T_HOLD(T_HOLD), .T_RELEASE(T_RELEASE)
            ) dut (
                .ACCESS(access), .PE(1'b1), .T1(1'b1), .T2(1'b0),
                .PGM_EN(state_outs[PGM_EN]), .WLEN_RD(state_outs[WLEN_RD]), .LOAD_N(state_outs[LOAD_N]),
                .LOAD_T(state_outs[LOAD_T]), .BL_PCG(state_outs[BL_PCG]), .SAENB(state_outs[SAENB])
            );

            always @(state_outs[PGM_EN])  last_change[PGM_EN]  = $realtime;
            always @(state_outs[WLEN_RD]) last_change[WLEN_RD] = $realtime;
            always @(state_outs[LOAD_N])  last_change[LOAD_N]  = $realtime;
            always @(state_outs[LOAD_T])  last_change[LOAD_T]  = $realtime;
            always @(state_outs[BL_PCG])  last_change[BL_PCG]  = $realtime;
            always @(state_outs[SAENB])   last_change[SAENB]   = $realtime;

            initial begin
                if (dut.releasing !== 1'bx || dut.access_id != 0) begin
                    $display("ERROR power_up: copy %0d ran before its state was deposited", copy);
                    power_up_errors = power_up_errors + 1;
                end
                dut.PGM_EN    = START[0];
                dut.WLEN_RD   = START[1];
                dut.LOAD_N    = START[2];
                dut.LOAD_T    = START[3];
                dut.BL_PCG    = START[4];
                dut.SAENB     = START[5];
                dut.releasing = START[6];
                access        = 1'b0;

                #(T_END + STEP);
                if (state_outs !== STANDBY) begin
                    $display("ERROR power_up: state %b releasing %b gives %b at %0.3f ns, expected %b",
                             START[5:0], START[6], state_outs, $realtime, STANDBY);
                    power_up_errors = power_up_errors + 1;
                end
                for (position = 0; position < 6; position = position + 1)
                    if (last_change[position] != expected_change(position, START[position])) begin
                        $display("ERROR power_up: state %b releasing %b, bit %0d last changed at %0.3f ns, expected %0.3f ns",
                                 START[5:0], START[6], position, last_change[position],
                                 expected_change(position, START[position]));
                        power_up_errors = power_up_errors + 1;
                    end

                #(READ_WIDTH);
                for (position = 0; position < 6; position = position + 1)
                    if (last_change[position] != expected_change(position, START[position])) begin
                        $display("ERROR power_up: state %b releasing %b, bit %0d moved at %0.3f ns after standby",
                                 START[5:0], START[6], position, last_change[position]);
                        power_up_errors = power_up_errors + 1;
                    end
                power_up_done = power_up_done + 1;
            end
        end
    endgenerate

    // Time of the last change of a power-up output, zero for a deposit
    // that is already at standby.
    function realtime expected_change(input integer position, input reg start);
        case (position)
            PGM_EN, SAENB:           expected_change = 0.0;
            WLEN_RD, LOAD_N, LOAD_T: expected_change = start ? T_HOLD : 0.0;
            default:                 expected_change = start ? 0.0 : T_END;
        endcase
    endfunction

    // The main sequencer starts with every register unknown.
    task case_power_up;
        begin
            name  = "power_up";
            cases = cases + 1;
            if ($realtime != 0.0)
                fail("not run at time zero");
            #(T_END + STEP);
            expect_levels("main sequencer at the end of the release", STANDBY);
            for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
                if (log.seen_count[bit_index] > 1
                    || (log.seen_count[bit_index] == 0 && expected_change(bit_index, bit_index != BL_PCG) > 0.0)
                    || (log.seen_count[bit_index] == 1
                        && log.edge_time(bit_index, 0) != expected_change(bit_index, bit_index != BL_PCG)))
                    fail($sformatf("main sequencer %s has %0d edges, first at %0.3f ns",
                                   log.output_name(bit_index), log.seen_count[bit_index],
                                   log.edge_time(bit_index, 0)));
            #(READ_WIDTH + GAP);
            if (power_up_done != 128)
                fail($sformatf("%0d of 128 power-up states checked", power_up_done));
            if (power_up_errors != 0)
                fail($sformatf("%0d power-up errors", power_up_errors));
            errors = errors + power_up_errors;
        end
    endtask

    // ------------------------------------------------------------------
    // Glitch count
    // ------------------------------------------------------------------

    // Mode pins toggle every nanosecond after the sample in every mode.
    // Each output has exactly two edges in an access that uses it and
    // none otherwise.
    task case_glitch_count;
        integer mode, count, used;
        begin
            begin_case("glitch_count");
            for (mode = 0; mode < 5; mode = mode + 1) begin
                case (mode)
                    0: mode_pins(1'b0, 1'b1, 1'b0);
                    1: mode_pins(1'b1, 1'b1, 1'b0);
                    2: mode_pins(1'b1, 1'b0, 1'b1);
                    3: mode_pins(1'b1, 1'b1, 1'b1);
                    4: mode_pins(1'b1, 1'b0, 1'b0);
                endcase
                #(GAP);
                log.clear;
                ACCESS = 1'b1;
                #(T_MODE + HOLD);
                for (count = 0; count < 70; count = count + 1) begin
                    mode_pins(!PE, count % 2 ? !T1 : T1, count % 3 ? T2 : !T2);
                    #(1.0);
                end
                ACCESS = 1'b0;
                #(GAP);
                for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1) begin
                    case (mode)
                        0:       used = bit_index == PGM_EN;
                        1:       used = bit_index != PGM_EN && bit_index != LOAD_T;
                        2:       used = bit_index != PGM_EN && bit_index != LOAD_N;
                        default: used = 0;
                    endcase
                    if (log.seen_count[bit_index] != (used ? 2 : 0))
                        fail($sformatf("access %0d: %s has %0d edges, expected %0d", mode,
                                       log.output_name(bit_index), log.seen_count[bit_index],
                                       used ? 2 : 0));
                end
            end
            log.clear;
            end_case;
        end
    endtask

    // ------------------------------------------------------------------
    // ACCESS unknown
    // ------------------------------------------------------------------

    // ACCESS goes unknown and then floats from standby, and returns low
    // each time. The outputs must be at standby once the end sequence
    // has had time to run.
    task case_access_unknown;
        begin
            begin_case("access_unknown");
            mode_pins(1'b1, 1'b1, 1'b0);
            #(GAP);
            ACCESS = 1'bx;
            #(READ_WIDTH);
            ACCESS = 1'b0;
            #(T_END + STEP);
            expect_levels("after ACCESS returns low from X", STANDBY);
            #(GAP);
            ACCESS = 1'bz;
            #(READ_WIDTH);
            ACCESS = 1'b0;
            #(T_END + STEP);
            expect_levels("after ACCESS returns low from Z", STANDBY);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        #(SIM_LIMIT);
        $display("ERROR time-out: simulation still running at %0.1f ns", $realtime);
        $display("FAIL tb_otp_ctrl");
        $finish;
    end

    initial begin
        if (!$value$plusargs("case=%s", only))
            only = "";

        if (only == "access_unknown") begin
            #(T_END + STEP);
            case_access_unknown;
        end else if (only != "") begin
            name = only;
            fail("no such case");
        end else begin
            case_power_up;

            case_mode("program",                 1'b0, 1'b1, 1'b0);
            case_mode("normal_read",             1'b1, 1'b1, 1'b0);
            case_mode("test_read",               1'b1, 1'b0, 1'b1);
            case_mode("program_t1_t2_high",      1'b0, 1'b1, 1'b1);
            case_mode("illegal_t1_t2_high",      1'b1, 1'b1, 1'b1);
            case_mode("illegal_t1_t2_low",       1'b1, 1'b0, 1'b0);
            case_mode("unknown_pe",              1'bx, 1'b1, 1'b0);
            case_mode("floating_pe",             1'bz, 1'b1, 1'b0);
            case_mode("unknown_t1",              1'b1, 1'bx, 1'b0);
            case_mode("unknown_t2",              1'b1, 1'b1, 1'bx);
            case_mode("unknown_t1_t2",           1'b1, 1'bx, 1'bx);

            case_read_order("order_normal_read", 1'b0);
            case_read_order("order_test_read",   1'b1);

            case_pins_move("pins_move_program",     1'b0, 1'b1, 1'b0);
            case_pins_move("pins_move_normal_read", 1'b1, 1'b1, 1'b0);
            case_pins_move("pins_move_test_read",   1'b1, 1'b0, 1'b1);
            case_pins_move("pins_move_illegal",     1'b1, 1'b1, 1'b1);

            case_access_with_pins("access_then_pe_to_read",    1'b0, 1'b1, 1'b1);
            case_access_with_pins("pe_then_access_to_read",    1'b0, 1'b1, 1'b0);
            case_access_with_pins("access_then_pe_to_program", 1'b1, 1'b0, 1'b1);
            case_access_with_pins("pe_then_access_to_program", 1'b1, 1'b0, 1'b0);

            case_pins_settle("pe_late_normal_read", 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 5.0);
            case_pins_settle("pins_late_test_read", 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 5.0);
            case_pins_settle("pe_unknown_late_read", 1'bx, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 5.0);
            case_pins_settle("pe_setup_to_read",    1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, T_MODE - SETUP);
            case_pins_settle("pe_setup_to_program", 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, T_MODE - SETUP);
            case_pins_settle("pe_hold_program",     1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, T_MODE + HOLD);
            case_pins_settle("pe_hold_read",        1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, T_MODE + HOLD);
            case_pins_settle("pe_before_sample_to_read",    1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, T_MODE - STEP);
            case_pins_settle("pe_before_sample_to_program", 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, T_MODE - STEP);
            case_pins_settle("pe_after_sample_program",     1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, T_MODE + STEP);
            case_pins_settle("pe_after_sample_read",        1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, T_MODE + STEP);
            case_pins_settle("t1_t2_before_sample_to_test", 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, T_MODE - STEP);
            case_pins_settle("t1_t2_after_sample_normal",   1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, T_MODE + STEP);

            case_pins_drop("t1_drops_before_saenb",  1'b0, 20.0);
            case_pins_drop("t1_drops_before_fall",   1'b0, READ_WIDTH - 5.0);
            case_pins_drop("t2_drops_before_fall",   1'b1, READ_WIDTH - 5.0);

            case_pulse("pulse_short_read",    1'b1, T_MODE - 1.0);
            case_pulse("pulse_long_read",     1'b1, T_MODE + 1.0);
            case_pulse("pulse_short_program", 1'b0, T_MODE - 1.0);
            case_pulse("pulse_long_program",  1'b0, T_MODE + 1.0);
            case_pulse("read_ends_before_saenb", 1'b1, T_MODE + T_LOAD + 5.0);
            case_pulse_long_window("long_window_pulse_released_read",    1'b1, T_MODE_LONG - T_END - 1.0);
            case_pulse_long_window("long_window_pulse_released_program", 1'b0, T_MODE_LONG - T_END - 1.0);
            case_pulse_long_window("long_window_pulse_short_read",    1'b1, T_MODE_LONG - 1.0);
            case_pulse_long_window("long_window_pulse_long_read",     1'b1, T_MODE_LONG + 1.0);
            case_pulse_long_window("long_window_pulse_short_program", 1'b0, T_MODE_LONG - 1.0);
            case_pulse_long_window("long_window_pulse_long_program",  1'b0, T_MODE_LONG + 1.0);

            case_two_accesses("reads_20ns_apart",          1'b0, 1'b1, READ_WIDTH, 20.0);
            case_two_accesses("short_normal_then_read",    1'b0, 1'b0, 20.0, 20.0);
            case_two_accesses("short_test_then_read",      1'b1, 1'b0, 20.0, 20.0);
            case_two_accesses("access_during_end_sequence", 1'b0, 1'b1, READ_WIDTH, 3.0);

            case_short_window("sample_during_end_sequence", T_END - T_MODE_SHORT - 1.0);
            case_short_window("sample_after_end_sequence",  T_END - T_MODE_SHORT + 1.0);

            case_glitch_count;
        end

        errors = errors + log.errors + log_short.errors + log_long.errors;
        if (errors == 0)
            $display("PASS tb_otp_ctrl: %0d cases", cases);
        else
            $display("FAIL tb_otp_ctrl: %0d errors in %0d cases", errors, cases);
        $finish;
    end

endmodule
