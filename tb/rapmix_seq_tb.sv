`timescale 1ns / 1ps

// readings at sense in mV, the bias copy as a dc level and the if outputs as signed 1 mhz
// amplitudes, each one distinct. OPEN stands for a floating sense pin.
package rapmix_sense;
    localparam int OPEN = -1000;
    localparam int COPY = 900;
    localparam int A_P = 20;
    localparam int A_N = -18;
    localparam int B_P = -19;
    localparam int B_N = 21;
    localparam int MIX_P = 3;
    localparam int MIX_N = -3;
endpackage

module rapmix_test_model (
    input  logic       test,
    input  logic       test_en,
    input  logic       park_sel,
    input  logic [1:0] mux,
    output logic       park_a,
    output logic       park_b,
    output logic [2:0] path,
    output int         sense
);
    import rapmix_sense::*;

    int if_p;
    int if_n;

    // decode as in rapmix_test
    assign park_a = test & test_en & ~park_sel;
    assign park_b = test & test_en & park_sel;
    assign path   = {test & mux[1] & mux[0], test & mux[1] & ~mux[0], test & ~mux[1] & mux[0]};

    // if outputs by park state
    always_comb begin
        if (park_a) begin
            if_p = A_P;
            if_n = A_N;
        end else if (park_b) begin
            if_p = B_P;
            if_n = B_N;
        end else begin
            if_p = MIX_P;
            if_n = MIX_N;
        end
    end

    // mux to sense
    always_comb begin
        sense = 0;
        if (path[0]) sense += if_p;
        if (path[1]) sense += if_n;
        if (path[2]) sense += COPY;
        if (path == 3'b000) sense = OPEN;
    end
endmodule

module rapmix_seq_tb;
    import rapmix_sense::*;

    localparam int STEP_CLOCKS = 64;
    localparam int STEPS = 7;
    localparam int LAST = STEPS - 1;
    localparam int SEQUENCE = LAST * STEP_CLOCKS;
    localparam int SEQUENCES = 4;
    localparam int PERIOD = 100;
    localparam int CHECK_DELAY = 20;
    localparam int DRIVE_DELAY = 40;
    localparam int MESSAGES = 40;

    localparam int LEVEL[STEPS] = '{OPEN, COPY, A_P, A_N, B_P, B_N, OPEN};
    localparam logic [4:0] OUTPUTS[STEPS] = '{
        5'b0_0_00_0, 5'b0_0_11_0, 5'b1_0_01_0, 5'b1_0_10_0, 5'b1_1_01_0, 5'b1_1_10_0, 5'b0_0_00_1
    };
    localparam int PARK[STEPS] = '{0, 0, 1, 1, 2, 2, 0};

    logic       tck = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       test_en;
    logic       park_sel;
    logic [1:0] mux;
    logic       done;
    logic       park_a;
    logic       park_b;
    logic [2:0] path;
    int         sense;

    int cycle_limit;
    int cycles = 0;
    int clocks = 0;
    bit undefined = 1'b0;
    int checks = 0;
    int failures = 0;
    int run_step = 0;
    int run_start = 0;
    int sequences = 0;

    rapmix_seq dut (
        .tck(tck),
        .rst_n(rst_n),
        .test(test),
        .test_en(test_en),
        .park_sel(park_sel),
        .mux(mux),
        .done(done)
    );

    rapmix_test_model path_model (
        .test(test),
        .test_en(test_en),
        .park_sel(park_sel),
        .mux(mux),
        .park_a(park_a),
        .park_b(park_b),
        .path(path),
        .sense(sense)
    );

    always #(PERIOD / 2) tck = ~tck;

    // reference, clocks since the state was cleared
    always @(posedge tck or negedge rst_n) begin
        if (!rst_n || !test || undefined) clocks = 0;
        else clocks = clocks + 1;
        undefined = 1'b0;
    end

    always @(posedge tck) begin
        cycles = cycles + 1;
        if (cycles > cycle_limit) $fatal(1, "cycle limit of %0d reached", cycle_limit);
    end

    function automatic string step_name(int step);
        case (step)
            0: return "idle";
            1: return "bias copy";
            2: return "A_p";
            3: return "A_n";
            4: return "B_p";
            5: return "B_n";
            6: return "done";
            default: return "no step";
        endcase
    endfunction

    function automatic int expected_step();
        if (!test || !rst_n || undefined) return 0;
        return clocks / STEP_CLOCKS < LAST ? clocks / STEP_CLOCKS : LAST;
    endfunction

    function automatic int observed_step();
        for (int step = 0; step < STEPS; step++)
            if (sense == LEVEL[step] && done == OUTPUTS[step][0]) return step;
        return -1;
    endfunction

    function automatic void fail(string where, string what);
        failures++;
        if (failures <= MESSAGES) $display("mismatch at cycle %0d (%s): %s", cycles, where, what);
        else if (failures == MESSAGES + 1) $display("further mismatches counted, not printed");
    endfunction

    function automatic void check(string where);
        int step = expected_step();
        logic [4:0] outputs = {test_en, park_sel, mux, done};
        logic [4:0] wanted = test ? OUTPUTS[step] : 5'b0;
        int level = test ? LEVEL[step] : OPEN;
        int park = test ? PARK[step] : 0;

        checks++;
        if (sense != level) fail(where, $sformatf("sense reads %0d, expected %0d in %s", sense, level, step_name(step)));
        if ({park_b, park_a} != park[1:0])
            fail(where, $sformatf("park a %b b %b in %s", park_a, park_b, step_name(step)));
        if (done != wanted[0]) fail(where, $sformatf("done %b in %s", done, step_name(step)));
        if (outputs != wanted)
            fail(where, $sformatf("outputs %b, expected %b in %s", outputs, wanted, step_name(step)));
        if (park_a && park_b) fail(where, "both park states on");
        if ($countones(path) > 1) fail(where, $sformatf("mux paths %b on together", path));
    endfunction

    // step order and lengths at sense
    function automatic void check_steps();
        int step;

        if (!test || !rst_n || clocks == 0) begin
            run_step = 0;
            run_start = 0;
            return;
        end
        step = observed_step();
        if (step == run_step) return;

        checks++;
        if (step != run_step + 1) begin
            fail("order", $sformatf("%s followed by %s", step_name(run_step), step_name(step)));
        end else begin
            if (clocks - run_start != STEP_CLOCKS)
                fail("length", $sformatf("%s held %0d clocks", step_name(run_step), clocks - run_start));
            if (step == LAST) sequences++;
        end
        run_step = step;
        run_start = clocks;
    endfunction

    always @(posedge tck) begin
        #(CHECK_DELAY);
        check("clock");
        check_steps();
    end

    task automatic wait_clocks(int count);
        repeat (count) @(posedge tck);
        #(DRIVE_DELAY);
    endtask

    task automatic set_test(logic value, string where);
        test = value;
        #1 check(where);
    endtask

    task automatic set_reset(logic value, string where);
        rst_n = value;
        #1 check(where);
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycle_limit)) $fatal(1, "no +cycles=N limit given");

        // power-up without reset, test low
        #1 $display("power-up state %0d count %0d", dut.step, dut.count);
        check("power-up");
        wait_clocks(4);

        // a whole sequence once test low has cleared the state
        set_test(1'b1, "test raised");
        wait_clocks(SEQUENCE + 3 * STEP_CLOCKS);

        // test dropped at done, then reset with test low
        set_test(1'b0, "test dropped at done");
        wait_clocks(3);
        set_reset(1'b0, "reset with test low");
        wait_clocks(3);
        set_reset(1'b1, "reset released");
        wait_clocks(2);

        // test dropped in A_n for one clock, then a whole sequence from idle
        set_test(1'b1, "test raised");
        wait_clocks(3 * STEP_CLOCKS + 20);
        set_test(1'b0, "test dropped in A_n");
        wait_clocks(1);
        set_test(1'b1, "test raised");
        wait_clocks(SEQUENCE + STEP_CLOCKS);

        // reset in B_p with test high, then a whole sequence from idle
        set_test(1'b0, "test dropped at done");
        wait_clocks(2);
        set_test(1'b1, "test raised");
        wait_clocks(4 * STEP_CLOCKS + 10);
        set_reset(1'b0, "reset in B_p");
        wait_clocks(2);
        set_reset(1'b1, "reset released");
        wait_clocks(SEQUENCE + 30);

        // reset at done, then the undefined code 7 in A_p
        set_reset(1'b0, "reset at done");
        wait_clocks(1);
        set_reset(1'b1, "reset released");
        wait_clocks(2 * STEP_CLOCKS + 5);
        force dut.step = type(dut.step)'(3'd7);
        undefined = 1'b1;
        #1 check("undefined code");
        release dut.step;
        #1 check("undefined code released");
        wait_clocks(SEQUENCE + 10);

        if (sequences != SEQUENCES) fail("end", $sformatf("%0d whole sequences, expected %0d", sequences, SEQUENCES));
        $display("summary: checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
