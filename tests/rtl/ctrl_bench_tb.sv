// Controller bench around the macro model
`timescale 1ns/1ps

module ctrl_bench_tb;

    localparam real PERIOD = 10.0;
    localparam int  RANDOM_SLOTS = 2000;
    localparam int  LEAST_SLOTS = 2000;
    localparam int  SHOWN = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] key = '0;
    logic [15:0] mask = '0;
    logic        se = 1'b0;
    logic [15:0] wdata = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic        hit;
    logic [3:0]  addr;
    logic [15:0] match_out;

    rufous_match dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 1;
    int     failures = 0;
    int     mismatches = 0;
    int     vector_errors = 0;
    int     slots = 0;
    int     checked = 0;

    // Reference macro: cell contents survive reset, valid flags do not
    logic [15:0] word [16];
    bit   [15:0] valid = '0;
    bit   [15:0] written_ever = '0;
    bit   [15:0] addresses_written = '0;
    bit   [15:0] uncertain = '0;

    // Slots in flight, oldest first
    bit         expect_hit   [$];
    logic [3:0] expect_addr  [$];
    bit [15:0]  expect_match [$];
    string      expect_name  [$];
    bit [15:0]  expect_raw   [$];

    // Previous slot, for the classes that depend on order
    bit          last_write = 1'b0;
    bit          last_reset = 1'b1;
    bit          last_hit = 1'b0;
    bit          last_idle = 1'b0;
    bit          idle_after_write = 1'b0;
    bit [15:0]   shown_match = '0;
    logic [3:0]  last_address = '0;
    logic [15:0] last_data = '0;
    bit          started = 1'b0;
    int          reset_length = 0;
    bit          hit_before_reset = 1'b0;

    // Case classes, counted from what each slot actually was
    typedef enum int {
        SEARCH_HIT, SEARCH_MISS, DUPLICATE_HIT, POWER_UP_CONTENT, STALE_AFTER_RESET,
        NEAR_MISS_BIT0, NEAR_MISS_BIT15, SEARCH_AFTER_WRITE, WRITE_SLOT, BACK_TO_BACK_WRITE,
        WRITE_AFTER_HIT, OVERWRITE, MID_RUN_RESET, ONE_CYCLE_RESET_AFTER_HIT, UNWRITTEN_RAW_MATCH,
        IDLE_SLOT, IDLE_AFTER_HIT, IDLE_BETWEEN_WRITE_AND_SEARCH, WRITE_WITH_SEARCH_ENABLE,
        MASK_ONLY_HIT, MASKED_MISS, MASKED_MULTIPLE_HIT, FULL_MASK_ABOVE_UNWRITTEN,
        FULL_MASK_NONE_VALID, RESET_WITH_MATCH_OUT,
        CLASSES
    } class_t;

    int count [CLASSES];

    function automatic string class_name(input class_t which);
        case (which)
            SEARCH_HIT:                class_name = "search that hits";
            SEARCH_MISS:               class_name = "search that misses";
            DUPLICATE_HIT:             class_name = "search of a duplicate word";
            POWER_UP_CONTENT:          class_name = "search of an unwritten word's power-up content";
            STALE_AFTER_RESET:         class_name = "search of a word written before a reset";
            NEAR_MISS_BIT0:            class_name = "near miss in bit 0";
            NEAR_MISS_BIT15:           class_name = "near miss in bit 15";
            SEARCH_AFTER_WRITE:        class_name = "search right after the write of its word";
            WRITE_SLOT:                class_name = "write";
            BACK_TO_BACK_WRITE:        class_name = "write right after a write";
            WRITE_AFTER_HIT:           class_name = "write right after a search that hit";
            OVERWRITE:                 class_name = "write over a valid word with new data";
            MID_RUN_RESET:             class_name = "reset in mid-run";
            ONE_CYCLE_RESET_AFTER_HIT: class_name = "one-cycle reset right after a search that hit";
            UNWRITTEN_RAW_MATCH:       class_name = "unwritten-word search whose unmasked match bit was high";
            IDLE_SLOT:                 class_name = "idle slot";
            IDLE_AFTER_HIT:            class_name = "idle slot right after a search that hit";
            IDLE_BETWEEN_WRITE_AND_SEARCH:
                                       class_name = "search of a word written before an idle slot";
            WRITE_WITH_SEARCH_ENABLE:  class_name = "write with se high and a key that would hit";
            MASK_ONLY_HIT:             class_name = "search that hits only because of its mask";
            MASKED_MISS:               class_name = "masked search that misses by one bit outside its mask";
            MASKED_MULTIPLE_HIT:       class_name = "masked search that hits several words";
            FULL_MASK_ABOVE_UNWRITTEN: class_name = "full-mask search, lowest valid word above an unwritten one";
            FULL_MASK_NONE_VALID:      class_name = "full-mask search with no valid word";
            RESET_WITH_MATCH_OUT:      class_name = "reset while match_out is not zero";
            default:                   class_name = "unknown class";
        endcase
    endfunction

    // Least count of each class. The random slots give most of the mask and
    // idle classes, so those must occur often; the rest must occur at all.
    function automatic int least_count(input class_t which);
        case (which)
            IDLE_SLOT:                     least_count = 100;
            IDLE_AFTER_HIT:                least_count = 20;
            IDLE_BETWEEN_WRITE_AND_SEARCH: least_count = 5;
            WRITE_WITH_SEARCH_ENABLE:      least_count = 50;
            MASK_ONLY_HIT:                 least_count = 50;
            MASKED_MISS:                   least_count = 20;
            MASKED_MULTIPLE_HIT:           least_count = 10;
            FULL_MASK_ABOVE_UNWRITTEN:     least_count = 20;
            FULL_MASK_NONE_VALID:          least_count = 2;
            RESET_WITH_MATCH_OUT:          least_count = 3;
            default:                       least_count = 1;
        endcase
    endfunction

    // Power-up content of the model's cells. A copy that disagrees with the
    // model shows up as unwritten-word searches whose unmasked match bit was low.
    function automatic logic [15:0] power_up_word(input int i);
        power_up_word = {4{4'(i)}};
    endfunction

    // Random helpers on one seeded stream
    function automatic int unsigned draw(input int unsigned range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    function automatic logic [15:0] draw_word();
        draw_word = 16'($random(seed));
    endfunction

    // Valid words that equal the key in every unmasked bit
    function automatic bit [15:0] expected_match(input logic [15:0] search_key, input logic [15:0] search_mask);
        for (int i = 0; i < 16; i++)
            expected_match[i] = valid[i] && ((word[i] ^ search_key) & ~search_mask) == 16'h0000;
    endfunction

    // Check the oldest slot in flight, whose output stands from edge n+2 to n+3
    task automatic check_oldest();
        bit         want_hit = expect_hit.pop_front();
        logic [3:0] want_addr = expect_addr.pop_front();
        bit [15:0]  want_match = expect_match.pop_front();
        string      name = expect_name.pop_front();
        checked++;
        shown_match = want_match;
        if (match_out !== want_match)
            vector_errors++;
        if (hit !== want_hit || addr !== want_addr || match_out !== want_match) begin
            mismatches++;
            if (mismatches <= SHOWN)
                $display("mismatch at %t, %s: hit %b addr %0d match_out %h, expected hit %b addr %0d match_out %h",
                         $time, name, hit, addr, match_out, want_hit, want_addr, want_match);
        end
    endtask

    task automatic push_expect(input bit [15:0] want_match, input string name, input bit [15:0] raw = '0);
        logic [3:0] want_addr = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (want_match[i])
                want_addr = 4'(i);
        expect_hit.push_back(want_match != 0);
        expect_addr.push_back(want_addr);
        expect_match.push_back(want_match);
        expect_name.push_back(name);
        expect_raw.push_back(raw);
    endtask

    // Sample the match vector as the controller registers it
    logic [15:0] sampled_match;
    int          raw_low = 0;

    always @(posedge clk)
        sampled_match = dut.ctrl.match;

    // Unwritten words whose content is the key must match before the valid
    // mask, or the search never tested the mask. The vector sampled at the
    // last rising edge belongs to the second slot in flight.
    task automatic check_raw();
        bit [15:0] want = expect_raw[1];
        if (want == 0)
            return;
        if ((sampled_match & want) == want)
            count[UNWRITTEN_RAW_MATCH]++;
        else begin
            raw_low++;
            if (raw_low <= SHOWN)
                $display("unmasked match low at %t, %s: match %h, words %h", $time, expect_name[1], sampled_match, want);
        end
    endtask

    // Present one slot at the falling edge before its rising edge
    task automatic begin_slot();
        @(negedge clk);
        if (expect_hit.size() == 3) begin
            check_raw();
            check_oldest();
            void'(expect_raw.pop_front());
        end
        slots++;
    endtask

    // Hold reset over one rising edge. Every slot in flight is cleared.
    task automatic reset_slot();
        begin_slot();
        rst_n = 1'b0;
        we    = 1'b0;
        se    = 1'(draw(2));
        key   = draw_word();
        mask  = draw_word();
        wdata = draw_word();
        waddr = 4'(draw(16));
        foreach (expect_hit[i]) begin
            expect_hit[i]   = 1'b0;
            expect_addr[i]  = 4'd0;
            expect_match[i] = '0;
            expect_raw[i]   = '0;
        end

        // A write in evaluation may or may not reach its cell
        if (last_write)
            uncertain[last_address] = 1'b1;
        push_expect('0, "reset slot");
        if (!last_reset) begin
            if (started)
                count[MID_RUN_RESET]++;
            if (shown_match != 0)
                count[RESET_WITH_MATCH_OUT]++;
            hit_before_reset = last_hit;
            reset_length = 0;
        end
        reset_length++;
        valid = '0;
        last_write = 1'b0;
        last_reset = 1'b1;
        last_hit = 1'b0;
        last_idle = 1'b0;
    endtask

    // A one-cycle reset after a hit is counted once the next slot is seen
    task automatic leave_reset();
        rst_n = 1'b1;
        if (last_reset && started && reset_length == 1 && hit_before_reset)
            count[ONE_CYCLE_RESET_AFTER_HIT]++;
        last_reset = 1'b0;
    endtask

    // Pick a stored word, valid or not
    function automatic int pick_address(input bit want_valid);
        int total = 0;
        int chosen;
        pick_address = -1;
        for (int i = 0; i < 16; i++)
            if (valid[i] == want_valid)
                total++;
        if (total == 0)
            return -1;
        chosen = draw(total);
        for (int i = 0; i < 16; i++)
            if (valid[i] == want_valid) begin
                if (chosen == 0)
                    return i;
                chosen--;
            end
    endfunction

    // Drive a key that would hit in a slot that must not search, so that a
    // write or idle slot taken as a search shows on hit
    task automatic drive_hitting_key();
        int address = pick_address(1'b1);
        if (address >= 0) begin
            key  = word[address];
            mask = draw(2) ? '0 : draw_word() & draw_word();
        end else begin
            key  = draw_word();
            mask = '1;
        end
    endtask

    task automatic write_slot(input logic [3:0] address, input logic [15:0] data,
                              input bit search_enable = 1'b0);
        begin_slot();
        leave_reset();
        we    = 1'b1;
        se    = search_enable;
        waddr = address;
        wdata = data;
        key   = draw_word();
        mask  = draw_word();
        if (search_enable)
            drive_hitting_key();
        push_expect('0, $sformatf("write %h to word %0d%s", data, address, search_enable ? " with se" : ""));

        // Classify the write
        count[WRITE_SLOT]++;
        if (last_write)
            count[BACK_TO_BACK_WRITE]++;
        if (last_hit)
            count[WRITE_AFTER_HIT]++;
        if (valid[address] && word[address] != data)
            count[OVERWRITE]++;
        if (search_enable && expected_match(key, mask) != 0)
            count[WRITE_WITH_SEARCH_ENABLE]++;

        // Update the reference for the next slot
        word[address] = data;
        valid[address] = 1'b1;
        uncertain[address] = 1'b0;
        written_ever[address] = 1'b1;
        addresses_written[address] = 1'b1;
        last_write = 1'b1;
        last_hit = 1'b0;
        last_idle = 1'b0;
        last_address = address;
        last_data = data;
    endtask

    task automatic idle_slot();
        begin_slot();
        leave_reset();
        we    = 1'b0;
        se    = 1'b0;
        wdata = draw_word();
        waddr = 4'(draw(16));
        drive_hitting_key();
        push_expect('0, "idle slot");

        // Classify the idle slot
        count[IDLE_SLOT]++;
        if (last_hit)
            count[IDLE_AFTER_HIT]++;
        idle_after_write = last_write || (last_idle && idle_after_write);
        last_write = 1'b0;
        last_hit = 1'b0;
        last_idle = 1'b1;
    endtask

    task automatic search_slot(input logic [15:0] search_key, input logic [15:0] search_mask = '0);
        bit [15:0] want_match;
        bit [15:0] differ;
        bit [15:0] outside;
        bit [15:0] unwritten = '0;
        bit        one_outside = 1'b0;

        begin_slot();
        leave_reset();
        we    = 1'b0;
        se    = 1'b1;
        key   = search_key;
        mask  = search_mask;
        wdata = draw_word();
        waddr = 4'(draw(16));
        want_match = expected_match(search_key, search_mask);

        // Classify the search
        count[want_match != 0 ? SEARCH_HIT : SEARCH_MISS]++;
        if (search_mask == 0 && $countones(want_match) > 1)
            count[DUPLICATE_HIT]++;
        for (int i = 0; i < 16; i++) begin
            differ = word[i] ^ search_key;
            outside = differ & ~search_mask;
            if (!valid[i] && (!uncertain[i] || search_mask == '1) && outside == 0) begin
                if (search_mask != '1)
                    count[written_ever[i] ? STALE_AFTER_RESET : POWER_UP_CONTENT]++;
                unwritten[i] = 1'b1;
            end
            if (valid[i] && outside == 16'h0001)
                count[NEAR_MISS_BIT0]++;
            if (valid[i] && outside == 16'h8000)
                count[NEAR_MISS_BIT15]++;

            // Icarus 13 miscounts the ones of an expression, so count a variable
            if (valid[i] && (differ & search_mask) != 0 && $countones(outside) == 1)
                one_outside = 1'b1;
        end
        if (last_write && ((search_key ^ last_data) & ~search_mask) == 0)
            count[SEARCH_AFTER_WRITE]++;
        if (last_idle && idle_after_write && ((search_key ^ last_data) & ~search_mask) == 0)
            count[IDLE_BETWEEN_WRITE_AND_SEARCH]++;
        if (search_mask != 0 && want_match != 0 && expected_match(search_key, '0) == 0)
            count[MASK_ONLY_HIT]++;
        if (search_mask != 0 && want_match == 0 && one_outside)
            count[MASKED_MISS]++;
        if (search_mask != 0 && search_mask != '1 && $countones(want_match) > 1)
            count[MASKED_MULTIPLE_HIT]++;
        if (search_mask == '1 && valid != 0 && !valid[0])
            count[FULL_MASK_ABOVE_UNWRITTEN]++;
        if (search_mask == '1 && valid == 0)
            count[FULL_MASK_NONE_VALID]++;
        push_expect(want_match, $sformatf("search %h mask %h", search_key, search_mask), unwritten);

        last_write = 1'b0;
        last_hit = want_match != 0;
        last_idle = 1'b0;
    endtask

    // Data pool for duplicate words
    logic [15:0] pool [4] = '{16'h0000, 16'hffff, 16'h5a5a, 16'h8001};

    // Mask a search: none, every bit, bits that the key may differ in, or
    // those with one more difference outside them
    task automatic masked_search(input logic [15:0] search_key);
        int unsigned choice = draw(10);
        logic [15:0] search_mask = draw_word() & draw_word();
        int          bit_outside;

        if (choice < 6) begin
            search_slot(search_key);
            return;
        end
        if (choice == 6) begin
            search_slot(search_key, '1);
            return;
        end
        search_key ^= search_mask & draw_word();
        if (choice == 9 && search_mask != '1) begin
            do
                bit_outside = draw(16);
            while (search_mask[bit_outside]);
            search_key[bit_outside] = ~search_key[bit_outside];
        end
        search_slot(search_key, search_mask);
    endtask

    task automatic random_slot();
        int unsigned choice = draw(100);
        int          address;
        logic [15:0] search_key;

        if (choice < 2) begin
            repeat (draw(4) == 0 ? 2 : 1)
                reset_slot();
            return;
        end

        if (choice < 30) begin
            case (draw(4))
                0:       write_slot(4'(draw(16)), pool[draw(4)], 1'(draw(4) == 0));
                1:       write_slot(4'(draw(16)), word[draw(16)], 1'(draw(4) == 0));
                default: write_slot(4'(draw(16)), draw_word(), 1'(draw(4) == 0));
            endcase
            return;
        end

        if (choice < 40) begin
            idle_slot();
            return;
        end

        // Choose a key, and fall back to a random one when no word fits
        search_key = draw_word();
        if (choice < 60) begin
            address = pick_address(1'b1);
            if (address >= 0)
                search_key = word[address];
        end else if (choice < 67) begin
            address = pick_address(1'b0);
            if (address >= 0)
                search_key = word[address];
        end else if (choice < 74) begin
            address = pick_address(1'b1);
            if (address >= 0)
                search_key = word[address] ^ (draw(2) ? 16'h8000 : 16'h0001);
        end else if (choice < 84) begin
            if (last_write || (last_idle && idle_after_write))
                search_key = last_data;
        end else if (choice < 87) begin
            search_key = pool[draw(4)];
        end
        masked_search(search_key);
    endtask

    // Wait for the outputs of every slot presented so far
    task automatic drain();
        repeat (3)
            search_slot(draw_word());
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("ctrl_bench: seed %0d", seed);
        for (int i = 0; i < 16; i++)
            word[i] = power_up_word(i);

        // Reset with the clock running
        $display("ctrl_bench: reset");
        repeat (3)
            reset_slot();
        started = 1'b1;

        // Unwritten words never hit, not even under a full mask
        $display("ctrl_bench: power-up content of every word");
        for (int i = 0; i < 16; i++)
            search_slot(word[i]);
        search_slot(16'h0000, 16'hffff);
        idle_slot();
        search_slot(16'h1111, 16'hfff0);

        // Every address, back to back, each word searched right after its write
        $display("ctrl_bench: write and search every address");
        for (int i = 0; i < 16; i++)
            write_slot(4'(i), ~power_up_word(i) ^ 16'(i * 16'h1111));
        for (int i = 15; i >= 0; i--) begin
            write_slot(4'(i), 16'hc000 | 16'(i * 16'h0101));
            search_slot(16'hc000 | 16'(i * 16'h0101));
        end

        // Lowest address among duplicates, and after one is overwritten
        $display("ctrl_bench: duplicate words");
        write_slot(4'd9, 16'h7777);
        write_slot(4'd3, 16'h7777);
        write_slot(4'd14, 16'h7777);
        search_slot(16'h7777);
        write_slot(4'd3, 16'h0001);
        search_slot(16'h7777);
        search_slot(16'h0001);

        // One bit off at either end of the word
        $display("ctrl_bench: near misses in bit 0 and bit 15");
        search_slot(16'h7776);
        search_slot(16'hf777);
        search_slot(16'h0000);
        search_slot(16'h8001);

        // Write slots read hit = 0, also right after a hit
        $display("ctrl_bench: writes after hits");
        search_slot(16'h7777);
        write_slot(4'd0, 16'h1234);
        search_slot(16'h1234);
        write_slot(4'd1, 16'h1234);
        write_slot(4'd2, 16'h4321);
        drain();

        // Idle slots read zero, between a write and its search and after a hit
        $display("ctrl_bench: idle slots");
        write_slot(4'd10, 16'h2468);
        idle_slot();
        search_slot(16'h2468);
        idle_slot();
        idle_slot();
        write_slot(4'd11, 16'h1357);
        idle_slot();
        idle_slot();
        search_slot(16'h1357);
        search_slot(16'h2468);
        idle_slot();
        search_slot(16'h7777);
        drain();

        // A write with se high is a write, whatever its key
        $display("ctrl_bench: writes with se high");
        write_slot(4'd4, 16'h0f0f, 1'b1);
        write_slot(4'd5, 16'h0f0f, 1'b1);
        search_slot(16'h0f0f);
        write_slot(4'd4, 16'h1234, 1'b1);
        search_slot(16'h0f0f);
        drain();

        // Masked searches: a hit through the mask, a miss outside it, several words
        $display("ctrl_bench: masked searches");
        search_slot(16'h246f, 16'h000f);
        search_slot(16'ha468, 16'h00f0);
        search_slot(16'h7700, 16'h00ff);
        search_slot(16'h1230, 16'h000f);
        search_slot(16'hf0f0, 16'h0f0f);
        search_slot(16'h1357, 16'h8000);
        drain();

        // Full mask: the lowest valid word, never an unwritten one below it
        $display("ctrl_bench: full mask");
        search_slot(16'h0000, 16'hffff);
        search_slot(16'h1234, 16'hffff);
        search_slot(16'h1234);
        search_slot(16'h1234);
        search_slot(16'h1234);
        reset_slot();
        search_slot(16'h1234, 16'hffff);
        write_slot(4'd12, 16'h5a5a);
        search_slot(16'h0000, 16'hffff);
        write_slot(4'd7, 16'h5a5a);
        search_slot(16'h5a5a, 16'hffff);
        write_slot(4'd0, 16'h1234);
        write_slot(4'd1, 16'h4321);
        write_slot(4'd2, 16'h7777);
        drain();

        // One-cycle reset after a hit, then every word is unwritten again
        $display("ctrl_bench: one-cycle reset after a hit");
        search_slot(16'h1234);
        reset_slot();
        search_slot(16'h1234);
        search_slot(16'h4321);
        search_slot(16'h7777);
        write_slot(4'd6, 16'h4321);
        search_slot(16'h4321);
        drain();

        // Seeded random slots
        $display("ctrl_bench: %0d random slots", RANDOM_SLOTS);
        for (int n = 1; n <= RANDOM_SLOTS; n++) begin
            random_slot();
            if (n % 500 == 0)
                $display("ctrl_bench: random slot %0d of %0d, %0d mismatches so far", n, RANDOM_SLOTS, mismatches);
        end
        drain();
        @(negedge clk);
        while (expect_hit.size() > 0) begin
            check_oldest();
            @(negedge clk);
        end

        // Count the classes, and fail any that fell short
        failures = mismatches + raw_low;
        $display("ctrl_bench: %0d slots presented, %0d outputs checked, %0d mismatches", slots, checked, mismatches);
        $display("ctrl_bench: %0d outputs with a wrong match_out", vector_errors);
        $display("ctrl_bench: %0d unwritten-word searches whose unmasked match bit was low", raw_low);
        $display("ctrl_bench: count  least  class");
        for (int i = 0; i < CLASSES; i++) begin
            $display("ctrl_bench: %5d  %5d  %s", count[i], least_count(class_t'(i)), class_name(class_t'(i)));
            if (count[i] < least_count(class_t'(i))) begin
                $display("ctrl_bench: only %0d cases of class '%s' occurred, at least %0d are needed",
                         count[i], class_name(class_t'(i)), least_count(class_t'(i)));
                failures++;
            end
        end
        $display("ctrl_bench: %0d of 16 addresses written", $countones(addresses_written));
        if (addresses_written != '1) begin
            $display("ctrl_bench: not every address was written");
            failures++;
        end
        if (checked < LEAST_SLOTS) begin
            $display("ctrl_bench: only %0d outputs checked, at least %0d are needed", checked, LEAST_SLOTS);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run without a summary
    initial begin
        #(PERIOD * (RANDOM_SLOTS * 3 + 1000));
        $display("ctrl_bench: timed out at %t", $time);
        $finish;
    end

endmodule
