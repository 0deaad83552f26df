// ------------------------------------------------------------------------------
// decoder_tb.sv    self-checking bench of the test-port decoder
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module decoder_tb;

    localparam real         PERIOD = 40.0;         // ns, TCK at 25 MHz
    localparam logic [15:0] KEY    = 16'h5AC3;
    localparam real         VPARK  = 0.45;         // V, apart from VREF and the tap
    localparam real         IBIAS  = 2.0e-6;       // A
    localparam int          RANDOM = 300;          // random frame pairs
    localparam int          SEED   = 32'h4B1A_7E61;

    // ==========================================================================
    // Decoder and test pad
    // ==========================================================================

    logic       tck    = 1'b0;
    logic       tdi    = 1'b0;
    logic       ten    = 1'b0;
    logic       trst_n = 1'b1;
    logic       clr_n  = 1'b1;
    logic [3:0] path;
    real        vref;
    real        tap;
    real        atest_v;
    real        atest_i;

    tm_decoder dut (
        .TCK    (tck),
        .TDI    (tdi),
        .TEN    (ten),
        .TRST_N (trst_n),
        .CLR_N  (clr_n),
        .PATH   (path)
    );

    // VIN 1.0 V puts the model in dropout, so the tap (VOUT / 2) stands apart
    // from VREF on the pad.
    klareg_model #(
        .VPARK (VPARK),
        .IBIAS (IBIAS)
    ) pad (
        .vin     (1.0),
        .iload   (0.0),
        .temp    (27.0),
        .path    (path),
        .vout    (),
        .vref    (vref),
        .tap     (tap),
        .atest_v (atest_v),
        .atest_i (atest_i)
    );

    // A second decoder, cleared by TRST_N alone at power-up
    logic       first_trst_n = 1'b1;
    logic [3:0] first_path;

    tm_decoder first (
        .TCK    (tck),
        .TDI    (tdi),
        .TEN    (ten),
        .TRST_N (first_trst_n),
        .CLR_N  (1'b1),
        .PATH   (first_path)
    );

    // ==========================================================================
    // Scoring
    // ==========================================================================

    int   checks   = 0;
    int   failures = 0;
    bit   armed    = 1'b0;
    bit   moving   = 1'b0;
    int   seed     = SEED;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Once reset, PATH is never unknown, never more than one path, and
    // changes only on an apply edge or a reset.
    always @(path) begin
        if (armed) begin
            check(!$isunknown(path), $sformatf("PATH went unknown (%b)", path));
            check($onehot0(path), $sformatf("PATH opened more than one path (%b)", path));
            check(moving, $sformatf("PATH changed to %b outside an apply edge or a reset", path));
        end
    end

    // ==========================================================================
    // Frames
    // ==========================================================================

    function automatic logic [23:0] frame_of(input logic [1:0] select);
        return {KEY, 2'b00, 4'b0000, select};
    endfunction

    function automatic logic [3:0] opened(input logic [1:0] select);
        return 4'b0001 << select;
    endfunction

    // The tester moves TDI and TEN on the falling edge of TCK
    task automatic cycle;
        #(PERIOD / 2) tck = 1'b1;
        #(PERIOD / 2) tck = 1'b0;
    endtask

    // Shift the lowest count bits, the highest of them first
    task automatic shift(input logic [63:0] bits, input int count);
        ten = 1'b1;
        for (int i = count - 1; i >= 0; i--) begin
            tdi = bits[i];
            cycle;
        end
    endtask

    // TEN falls, and the next rising edge applies the frame
    task automatic apply;
        logic [3:0] held;
        held   = path;
        ten    = 1'b0;
        tdi    = 1'b0;
        #(PERIOD / 2 - 1) check_path(held, "just before the apply edge");
        #1 begin
            moving = 1'b1;
            tck    = 1'b1;
        end
        #1 moving = 1'b0;
        #(PERIOD / 2 - 1) tck = 1'b0;
    endtask

    task automatic idle(input int count);
        ten = 1'b0;
        tdi = 1'b0;
        repeat (count) cycle;
    endtask

    task automatic check_path(input logic [3:0] expected, input string what);
        check(path === expected, $sformatf("%s: PATH %b, expected %b", what, path, expected));
    endtask

    // The pad shows the node of the open path, or 0 V and 0 A in normal mode
    task automatic check_pad(input logic [3:0] expected, input string what);
        real volts;
        real amperes;
        volts   = expected == 4'b0001 ? VPARK :
                  expected == 4'b0010 ? vref  :
                  expected == 4'b0100 ? tap   : 0.0;
        amperes = expected == 4'b1000 ? IBIAS : 0.0;
        check(atest_v == volts && atest_i == amperes,
              $sformatf("%s: ATEST %.4f V %.3g A, expected %.4f V %.3g A",
                        what, atest_v, atest_i, volts, amperes));
    endtask

    // A valid frame
    task automatic open_path(input logic [1:0] select, input string what);
        shift(frame_of(select), 24);
        apply;
        check_path(opened(select), what);
        check_pad(opened(select), what);
    endtask

    // Any frame that must leave every path closed
    task automatic refuse(input logic [63:0] bits, input int count, input string what);
        shift(bits, count);
        apply;
        check_path(4'b0000, what);
        check_pad(4'b0000, what);
    endtask

    // ==========================================================================
    // Resets
    // ==========================================================================

    // PATH may change as a reset is asserted, never as it is released
    task automatic set_reset(input bit by_clear, input logic level);
        moving = !level;
        if (by_clear)
            clr_n = level;
        else
            trst_n = level;
        #1 moving = 1'b0;
    endtask

    function automatic string reset_name(input bit by_clear);
        return by_clear ? "CLR_N" : "TRST_N";
    endfunction

    // Checks and failures of each group, for the log
    int tallied_checks   = 0;
    int tallied_failures = 0;

    task automatic tally(input string group);
        $display("%-28s %5d checks, %4d failures", {group, ":"},
                 checks - tallied_checks, failures - tallied_failures);
        tallied_checks   = checks;
        tallied_failures = failures;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    initial begin : run
        logic [23:0] bits;
        logic [63:0] long;
        logic [1:0]  select;
        int          count;
        int          flips;
        int          lengths [15];

        // power-up, CLR_N low on one decoder and TRST_N low on the other.
        // Both fall 1 ns after time 0, because a level set at time 0 races
        // the decoder's always blocks.
        #1;
        clr_n        = 1'b0;
        first_trst_n = 1'b0;
        #1;
        check_path(4'b0000, "power-up with CLR_N low");
        check(first_path === 4'b0000,
              $sformatf("power-up with TRST_N low: PATH %b, expected 0000", first_path));
        check_pad(4'b0000, "power-up with CLR_N low");
        shift(frame_of(2'd1), 24);
        apply;
        check_path(4'b0000, "valid frame while CLR_N is low");
        clr_n        = 1'b1;
        first_trst_n = 1'b1;
        armed        = 1'b1;
        idle(2);
        tally("power-up resets");

        // pad nodes that can be told apart
        check(IBIAS > 0.0 && vref > 0.1 && tap > 0.1 &&
              (vref - tap) ** 2 > 1.0e-4 && (vref - VPARK) ** 2 > 1.0e-4 && (tap - VPARK) ** 2 > 1.0e-4,
              $sformatf("pad nodes too close: VPARK %.4f, VREF %.4f, tap %.4f V", VPARK, vref, tap));
        tally("pad nodes");

        // valid frames, from normal mode and from every open path
        for (int from = -1; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                if (from >= 0)
                    open_path(from[1:0], $sformatf("select %0d", from));
                open_path(to[1:0], from < 0 ? $sformatf("select %0d from normal mode", to)
                                            : $sformatf("select %0d after select %0d", to, from));
                idle(3);
                check_path(opened(to[1:0]), $sformatf("select %0d, three idle cycles later", to));
            end
        end
        tally("valid frames");

        // wrong lengths, each ending in a valid frame's bits. After select 2
        // the register already holds bit 23 of a valid frame, so 23 bits
        // leave it looking valid.
        lengths = '{1, 2, 8, 16, 22, 23, 25, 26, 31, 32, 33, 48, 49, 56, 64};
        foreach (lengths[k]) begin
            count = lengths[k];
            for (int to = 0; to < 4; to++) begin
                open_path(2'd2, "select 2");
                long = {40'hFF_FFFF_FFFF, frame_of(to[1:0])};
                refuse(long, count, $sformatf("%0d bits ending in select %0d", count, to));
            end
            refuse({40'd0, frame_of(2'd1)}, count, $sformatf("%0d bits in normal mode", count));
        end
        tally("wrong lengths");

        // every single-bit error of the key
        for (int bit_index = 8; bit_index < 24; bit_index++) begin
            for (int to = 0; to < 4; to++) begin
                open_path(2'(3 - to), "select before a key error");
                bits = frame_of(to[1:0]) ^ (24'd1 << bit_index);
                refuse(bits, 24, $sformatf("key bit %0d flipped, select %0d", bit_index - 8, to));
            end
        end
        tally("key errors");

        // nonzero reserved and trim fields
        for (int field = 1; field < 64; field++) begin
            select = 2'(field);
            open_path(select, "select before a reserved or trim error");
            bits = frame_of(select) | (24'(field) << 2);
            refuse(bits, 24, $sformatf("reserved and trim %06b", field[5:0]));
        end
        tally("reserved and trim fields");

        // frames cut by a reset, after every number of bits and between TEN
        // falling and the apply edge
        for (int by_clear = 0; by_clear < 2; by_clear++) begin
            for (int cut = 1; cut <= 25; cut++) begin
                open_path(2'(cut), "select before a cut frame");
                bits = frame_of(2'(cut + 1));
                shift(bits >> (24 - (cut > 24 ? 24 : cut)), cut > 24 ? 24 : cut);
                if (cut > 24)
                    ten = 1'b0;
                #(PERIOD / 4);
                set_reset(by_clear, 1'b0);
                check_path(4'b0000, $sformatf("%s during a frame after %0d bits", reset_name(by_clear), cut));
                #(PERIOD / 4);
                set_reset(by_clear, 1'b1);
                if (cut < 24) begin
                    shift(bits, 24 - cut);
                end
                apply;
                check_path(4'b0000, $sformatf("rest of the frame cut by %s after %0d bits", reset_name(by_clear), cut));
                check_pad(4'b0000, $sformatf("rest of the frame cut by %s after %0d bits", reset_name(by_clear), cut));
            end
        end
        tally("frames cut by a reset");

        // resets from every open path, with TCK low and high, held through a
        // whole valid frame
        for (int by_clear = 0; by_clear < 2; by_clear++) begin
            for (int from = 0; from < 4; from++) begin
                for (int phase = 0; phase < 2; phase++) begin
                    open_path(from[1:0], "select before a reset");
                    if (phase == 1)
                        #(PERIOD / 2 + 1) tck = 1'b1;
                    set_reset(by_clear, 1'b0);
                    check_path(4'b0000, $sformatf("%s from select %0d, TCK %0d",
                                                  reset_name(by_clear), from, phase));
                    check_pad(4'b0000, $sformatf("%s from select %0d", reset_name(by_clear), from));
                    if (phase == 1)
                        #(PERIOD / 2 - 2) tck = 1'b0;
                    else
                        #1;
                    shift(frame_of(from[1:0]), 24);
                    apply;
                    check_path(4'b0000, $sformatf("valid frame while %s is low", reset_name(by_clear)));
                    set_reset(by_clear, 1'b1);
                    idle(2);
                    check_path(4'b0000, $sformatf("after %s is released", reset_name(by_clear)));
                end
            end
        end
        tally("resets from open paths");

        // random frames, each refused after a valid one: flipped key or
        // field bits, a length off 24, or random bits
        for (int trial = 0; trial < RANDOM; trial++) begin
            open_path(2'($random(seed)), "select before a random frame");
            select = 2'($random(seed));
            bits   = frame_of(select);
            count  = 24;
            case ($unsigned($random(seed)) % 3)
                0: begin
                    flips = 1 + $unsigned($random(seed)) % 3;
                    repeat (flips) bits ^= 24'd1 << (2 + $unsigned($random(seed)) % 22);
                end
                1: begin
                    count = 1 + $unsigned($random(seed)) % 40;
                    if (count >= 24)
                        count++;
                end
                default: bits = 24'($random(seed));
            endcase
            long = {32'($random(seed)), 8'($random(seed)), bits};
            if (count == 24 && bits[23:8] == KEY && bits[7:2] == 6'd0)
                bits ^= 24'h80_0000;
            idle($unsigned($random(seed)) % 3);
            refuse(count == 24 ? {40'd0, bits} : long, count,
                   $sformatf("random frame %0d (%0d bits, %06h)", trial, count, bits));
        end
        tally("random frames");

        // figures
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("decoder bench finished");
        $finish;
    end

    // Bound in simulated time, so a stuck sequence fails by itself
    initial begin
        #(PERIOD * 1.0e6);
        $fatal(1, "decoder bench did not finish within 1e6 TCK periods");
    end

endmodule
