`timescale 1ns/1ps

// The file of ideal line parameters comes in as a macro, which ctrl_bench sets with -D.
`ifndef LINE_PARAMETERS
`define LINE_PARAMETERS "ttd_model.par"
`endif

module tb_ttd_ctrl;

    localparam real HALF_PERIOD = 10.0;    // 50 MHz SCLK
    localparam real STEP_PS = 3.125;
    localparam real DELAY_TOLERANCE_PS = 0.001;
    localparam int  RANDOM_PASSES = 2;

    logic       sclk = 1'b0;
    logic       sdi = 1'b0;
    logic       le = 1'b0;
    logic       rst_n;
    logic       sdo;
    logic [5:0] d;
    logic       far_sdo;
    logic [5:0] far_d;
    real        delay_ps;
    real        gain_db;
    real        far_delay_ps;
    real        far_gain_db;

    logic [11:0] chain = '0;               // expected contents of both shift registers
    logic        latch_window = 1'b0;
    integer      seed = 32'h4b48_4445;
    real         base_ps;
    int          failures = 0;
    int          reset_unknowns = 0;
    int          delay_checks = 0;
    logic [5:0]  order [64];               // codes in a shuffled order

    ttd_ctrl dut (
        .SCLK(sclk), .SDI(sdi), .LE(le), .RST_N(rst_n),
        .SDO(sdo), .D(d)
    );

    // Second register fed from the first SDO, as in a daisy chain
    ttd_ctrl far (
        .SCLK(sclk), .SDI(sdo), .LE(le), .RST_N(rst_n),
        .SDO(far_sdo), .D(far_d)
    );

    // Each register drives its own line model
    ttd_model #(.PARAM_FILE(`LINE_PARAMETERS)) line (
        .code(d), .delay_ps(delay_ps), .gain_db(gain_db)
    );

    ttd_model #(.PARAM_FILE(`LINE_PARAMETERS)) far_line (
        .code(far_d), .delay_ps(far_delay_ps), .gain_db(far_gain_db)
    );

    // CHECK HELPERS
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_code(input logic [5:0] actual, input logic [5:0] expected,
                               input string what);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    task automatic expect_bit(input logic actual, input logic expected, input string what);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    // The ideal parameters make code k exactly k steps longer than code 0.
    task automatic expect_delay(input real actual, input logic [5:0] code, input string what);
        real expected;

        expected = base_ps + code * STEP_PS;
        delay_checks++;
        if (actual != actual || actual > expected + DELAY_TOLERANCE_PS ||
            actual < expected - DELAY_TOLERANCE_PS)
            fail($sformatf("%s is %0.4f ps, expected %0.4f ps for code %0d", what, actual,
                           expected, code));
    endtask

    task automatic check_reset(input string when);
        // Icarus 13 reports any concatenation as unknown, so each output is tested alone.
        if ($isunknown(sdo) || $isunknown(d) || $isunknown(far_sdo) || $isunknown(far_d)) begin
            reset_unknowns++;
            fail($sformatf("outputs unknown %s", when));
        end
        expect_code(d, 6'd0, $sformatf("D %s", when));
        expect_code(far_d, 6'd0, $sformatf("far D %s", when));
        expect_bit(sdo, 1'b0, $sformatf("SDO %s", when));
        expect_bit(far_sdo, 1'b0, $sformatf("far SDO %s", when));
        expect_delay(delay_ps, 6'd0, $sformatf("delay %s", when));
        expect_delay(far_delay_ps, 6'd0, $sformatf("far delay %s", when));
    endtask

    // BUS CYCLES
    // SDI and LE move only while SCLK is low, half a period ahead of the rising edge.
    task automatic clock_edge;
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD) sclk = 1'b0;
    endtask

    task automatic shift_bit(input logic value);
        logic [5:0] held;

        held = d;
        sdi = value;
        clock_edge();
        chain = {chain[10:0], value};
        expect_bit(sdo, chain[5], "SDO");
        expect_bit(far_sdo, chain[11], "far SDO");
        expect_code(d, held, "D while shifting");
    endtask

    task automatic shift_code(input logic [5:0] code);
        for (int i = 5; i >= 0; i--)
            shift_bit(code[i]);
    endtask

    task automatic latch;
        le = 1'b1;
        latch_window = 1'b1;
        sdi = ~sdi;
        clock_edge();
        latch_window = 1'b0;
        le = 1'b0;
        expect_code(d, chain[5:0], "D after the latch edge");
        expect_code(far_d, chain[11:6], "far D after the latch edge");
        expect_bit(sdo, chain[5], "SDO after the latch edge");
        expect_delay(delay_ps, chain[5:0], "delay after the latch edge");
        expect_delay(far_delay_ps, chain[11:6], "far delay after the latch edge");
    endtask

    task automatic load(input logic [5:0] code);
        shift_code(code);
        latch();
        expect_code(d, code, $sformatf("D after loading %0d", code));
        expect_delay(delay_ps, code, $sformatf("delay after loading %0d", code));
    endtask

    // Fisher-Yates shuffle of all 64 codes from the fixed seed
    task automatic shuffle;
        logic [5:0] swap;
        int         pick;

        foreach (order[i])
            order[i] = i;
        for (int i = 63; i > 0; i--) begin
            pick = {$random(seed)} % (i + 1);
            swap = order[i];
            order[i] = order[pick];
            order[pick] = swap;
        end
    endtask

    // Both D registers may change only on a latch edge or under reset.
    always @(d or far_d) begin
        if (rst_n === 1'b1 && !(latch_window && sclk === 1'b1 && le === 1'b1))
            fail($sformatf("D changed to %b / %b outside a latch edge", d, far_d));
    end

    initial begin
        if (!$value$plusargs("base_ps=%f", base_ps))
            $fatal(1, "tb_ttd_ctrl: no +base_ps=DELAY of code 0");
    end

    initial begin
        logic [5:0] held;

        // RESET
        // RST_N starts unknown, so driving it low makes the edge that the flops need.
        rst_n = 1'b0;
        #(4 * HALF_PERIOD);
        check_reset("under reset");
        rst_n = 1'b1;
        #(HALF_PERIOD);
        check_reset("after reset");

        // A latch straight after reset must copy the cleared shift register.
        latch();
        check_reset("after a latch that follows reset");

        // EVERY CODE IN ORDER
        for (int code = 0; code < 64; code++)
            load(code);

        // EVERY CODE IN RANDOM ORDERS
        for (int pass = 0; pass < RANDOM_PASSES; pass++) begin
            shuffle();
            foreach (order[i])
                load(order[i]);
        end

        // LE HELD FOR SEVERAL EDGES
        // SDI toggles under LE, and every further latch must return the same word.
        load(6'b100110);
        held = d;
        latch();
        latch();
        expect_code(d, held, "D after two more latch edges");
        expect_bit(sdo, held[5], "SDO after two more latch edges");
        latch();
        expect_code(d, held, "D after a third latch edge");
        expect_delay(delay_ps, held, "delay after a third latch edge");

        // DAISY CHAIN
        // The far register gets a shuffled code while the near one steps through all 64.
        shuffle();
        for (int code = 0; code < 64; code++) begin
            shift_code(order[code]);
            shift_code(code);
            latch();
            expect_code(far_d, order[code], "far D");
            expect_code(d, code, "near D");
        end

        // ASYNCHRONOUS RESET
        // Reset between edges with ones in both shift registers, then latch without shifting.
        shift_code(6'b111111);
        shift_code(6'b101101);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        chain = '0;
        #1;
        check_reset("after a reset between edges");
        rst_n = 1'b1;
        latch();
        check_reset("after a latch that follows a reset between edges");
        load(6'd63);

        if (delay_checks == 0)
            fail("no delay was checked");
        $display("delay_checks = %0d", delay_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
