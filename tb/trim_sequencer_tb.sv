// Trim sequencer bench

`timescale 1ns/1ps

module trim_sequencer_tb;

  localparam int SETTLE_CYCLES = 450;
  localparam int RISE_LIMIT = 4;
  localparam int WORDS = 32;
  localparam int DAC_CODES = 32;
  localparam int CODES = 1024;
  localparam int TIMEOUT_CYCLES = 1000000;
  localparam int WATCH_CYCLES = 1000;
  localparam int REPORT_LIMIT = 40;
  localparam real PERIOD_NS = 10.0;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic start = 1'b0;
  logic strobe = 1'b0;
  logic [7:0] power = 8'h00;
  logic request, done;
  logic [4:0] s, d;

  trim_sequencer #(.SETTLE_CYCLES(SETTLE_CYCLES), .RISE_LIMIT(RISE_LIMIT)) dut (
    .clk(clk), .reset_n(reset_n), .start(start), .strobe(strobe), .power(power),
    .request(request), .s(s), .d(d), .done(done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // Run tables
  int valid [CODES];
  int duty [CODES];
  int word_sent [CODES];
  int cut [WORDS];
  int least;
  string run_name;

  // Walk record and reference
  int walk_code [CODES];
  int walk_length;
  int best_power, best_code, rises, previous_reading;
  bit stopped, trimming, holding;
  int done_rises;
  realtime code_changed_at;
  int edges = 0;
  int strobe_rose_at;

  int failures = 0;
  int run_failures;
  int reported = 0;
  integer seed = 20261;

  task automatic fail(input string why);
    failures++;
    run_failures++;
    reported++;
    if (reported <= REPORT_LIMIT)
      $display("FAIL %s at %0.3f ns: %s", run_name, $realtime, why);
  endtask

  function automatic int code_of(input int word, input int dac);
    return DAC_CODES * (WORDS - 1 - word) + dac;
  endfunction

  function automatic int word_of(input int trim_code);
    return WORDS - 1 - trim_code / DAC_CODES;
  endfunction

  function automatic int dac_of(input int trim_code);
    return trim_code % DAC_CODES;
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  // Larger duty step to a valid D neighbour in the same word
  function automatic int local_step(input int trim_code);
    int step;
    step = 0;
    if (dac_of(trim_code) > 0 && valid[trim_code - 1] != 0)
      step = magnitude(duty[trim_code] - duty[trim_code - 1]);
    if (dac_of(trim_code) < DAC_CODES - 1 && valid[trim_code + 1] != 0
        && magnitude(duty[trim_code] - duty[trim_code + 1]) > step)
      step = magnitude(duty[trim_code] - duty[trim_code + 1]);
    return step;
  endfunction

  function automatic bit word_end(input int trim_code);
    return dac_of(trim_code) == cut[word_of(trim_code)] || dac_of(trim_code) == DAC_CODES - 1;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // Answer each request as a tester would, with long strobes off the clock grid
  initial begin : tester
    int sent;
    forever begin
      @(posedge request);
      #(uniform(0.0, 1.0) < 0.9 ? uniform(0.05, 800.0) : uniform(800.0, 4000.0));
      sent = word_sent[code_of(s, d)];
      power = sent[7:0];
      #(uniform(0.5, 5.0));
      strobe = 1'b1;
      wait (request === 1'b0);
      #(uniform(0.0, 1.0) < 0.85 ? uniform(10.0, 1500.0) : uniform(2500.0, 6000.0));
      strobe = 1'b0;
      #(uniform(0.5, 5.0));
      power = $random(seed);
    end
  end

  // Count clock edges, and the edge count at each strobe rise
  always @(posedge clk) edges++;
  always @(posedge strobe) strobe_rose_at = edges;

  // Check each code change
  always @(s or d) begin
    code_changed_at = $realtime;
    if (trimming && request === 1'b1)
      fail("the code changed while request was high");
    if (trimming && strobe === 1'b1)
      fail("the code changed while the tester's strobe was still high");
    if (holding)
      fail("the code changed while done was high");
  end

  // Check each request against the handshake and the walk
  always @(posedge request) if (trimming) begin : requested
    int trim_code, expected;
    trim_code = code_of(s, d);
    if (strobe !== 1'b0)
      fail("request rose while the tester's strobe was still high");
    if ($realtime - code_changed_at < SETTLE_CYCLES * PERIOD_NS - 0.001)
      fail($sformatf("request rose %0.1f ns after the code changed", $realtime - code_changed_at));
    if (holding)
      fail("request rose while done was high");
    if (stopped)
      fail($sformatf("the walk went on past its stop to code %0d", trim_code));
    if (walk_length == 0)
      expected = 0;
    else if (word_end(walk_code[walk_length - 1]) && word_of(walk_code[walk_length - 1]) > 0)
      expected = code_of(word_of(walk_code[walk_length - 1]) - 1, 0);
    else
      expected = walk_code[walk_length - 1] + 1;
    if (walk_length > 0 && word_of(trim_code) != word_of(walk_code[walk_length - 1]) && dac_of(trim_code) != 0)
      fail($sformatf("bank word %0d entered at D = %0d", word_of(trim_code), dac_of(trim_code)));
    else if (trim_code != expected)
      fail($sformatf("code %0d (S = %0d, D = %0d) applied where the walk expects %0d",
                     trim_code, s, d, expected));
    if (walk_length < CODES) begin
      walk_code[walk_length] = trim_code;
      walk_length++;
    end else
      fail("the walk is longer than the code range");
  end

  // Check each captured reading and follow the walk's rule
  always @(negedge request) if (trimming && walk_length > 0) begin : captured
    int trim_code, reading;
    #1;
    trim_code = walk_code[walk_length - 1];
    reading = word_sent[trim_code];
    if (edges - strobe_rose_at < 2)
      fail("request fell on the first clock edge after the strobe rose, so the strobe was not synchronised");
    if (dut.reading !== reading[7:0])
      fail($sformatf("captured power word %0d at code %0d where the tester sent %0d",
                     dut.reading, trim_code, reading));
    if (reading < best_power) begin
      best_power = reading;
      best_code = trim_code;
    end
    if (reading < previous_reading)
      rises = 0;
    else if (reading > previous_reading && rises < RISE_LIMIT)
      rises++;
    previous_reading = reading;
    if (rises >= RISE_LIMIT || (word_of(trim_code) == 0 && word_end(trim_code)))
      stopped = 1'b1;
    else if (word_end(trim_code)) begin
      rises = 0;
      previous_reading = 255;
    end
  end

  always @(posedge done) begin
    done_rises++;
    if (trimming && $realtime - code_changed_at < SETTLE_CYCLES * PERIOD_NS - 0.001)
      fail($sformatf("done rose %0.1f ns after the code changed", $realtime - code_changed_at));
  end

  // Read a run's tables; a file that cannot be read ends the bench without its result
  task automatic load_run(input string path);
    int file, count, trim_code;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    count = $fscanf(file, "%s %d\n", run_name, least);
    if (count != 2 || least < 0 || least >= CODES) begin
      $display("error: %s has no run name and least code", path);
      $finish;
    end
    for (trim_code = 0; trim_code < CODES; trim_code++) begin
      count = $fscanf(file, "%d %d %d\n", valid[trim_code], duty[trim_code], word_sent[trim_code]);
      if (count != 3 || word_sent[trim_code] < 0 || word_sent[trim_code] > 255) begin
        $display("error: %s line %0d is not a code's validity, duty and power word", path, trim_code + 2);
        $finish;
      end
    end
    $fclose(file);
  endtask

  task automatic load_cuts(input string path);
    int file, count, word;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    for (word = 0; word < WORDS; word++) begin
      count = $fscanf(file, "%d", cut[word]);
      if (count != 1 || cut[word] < 0 || cut[word] >= DAC_CODES) begin
        $display("error: %s holds no cut point for bank word %0d", path, word);
        $finish;
      end
    end
    $fclose(file);
  endtask

  task automatic apply_reset();
    trimming = 1'b0;
    #(uniform(1.0, 9.0));
    reset_n = 1'b0;
    #(3 * PERIOD_NS + uniform(1.0, 9.0));
    if (request !== 1'b0 || done !== 1'b0 || s !== 5'd31 || d !== 5'd0)
      fail($sformatf("reset left request %b, done %b, S = %0d, D = %0d", request, done, s, d));
    reset_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // Trim one run and judge the result
  task automatic trim_run();
    int cycles, latched, tolerance, distance;
    walk_length = 0;
    best_power = 255;
    best_code = 0;
    rises = 0;
    previous_reading = 255;
    stopped = 1'b0;
    done_rises = 0;
    run_failures = 0;

    @(negedge clk);
    start = 1'b1;
    trimming = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (done !== 1'b0)
      fail("done stayed high after start");

    cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d cycles", TIMEOUT_CYCLES));
      apply_reset();
      $display("run %s: timed out after %0d codes, failures %0d", run_name, walk_length, run_failures);
      return;
    end

    // Watch that the result holds
    holding = 1'b1;
    repeat (WATCH_CYCLES) @(posedge clk);
    holding = 1'b0;
    latched = code_of(s, d);
    if (done !== 1'b1)
      fail("done fell without a start");
    if (done_rises != 1)
      fail($sformatf("done rose %0d times for one start", done_rises));
    if (!stopped)
      fail($sformatf("the walk stopped after code %0d before its rule says",
                     walk_length > 0 ? walk_code[walk_length - 1] : -1));
    if (latched != best_code)
      fail($sformatf("latched code %0d where the least reading is at code %0d", latched, best_code));
    if (valid[latched] == 0)
      fail($sformatf("latched code %0d is dead", latched));
    tolerance = local_step(latched) > local_step(least) ? local_step(latched) : local_step(least);
    distance = magnitude(duty[latched] - duty[least]);
    if (distance > tolerance)
      fail($sformatf("latched code %0d lies %0.4f %% in duty from the model's minimum at code %0d, more than one step (%0.4f %%)",
                     latched, distance / 1e4, least, tolerance / 1e4));
    trimming = 1'b0;
    $display("run %s: %0d codes in %0d cycles, latched %0d (S = %0d, D = %0d, %0.4f %%), model minimum %0d (%0.4f %%), failures %0d",
             run_name, walk_length, cycles, latched, s, d, duty[latched] / 1e4, least, duty[least] / 1e4, run_failures);
  endtask

  initial begin : main
    string folder, name;
    int list, runs, count, run;
    if (!$value$plusargs("stimulus=%s", folder)) begin
      $display("error: no +stimulus=FOLDER");
      $finish;
    end
    load_cuts({folder, "/cuts.txt"});
    list = $fopen({folder, "/runs.txt"}, "r");
    if (list == 0) begin
      $display("error: cannot open %s/runs.txt", folder);
      $finish;
    end
    count = $fscanf(list, "%d\n", runs);
    if (count != 1 || runs < 1) begin
      $display("error: %s/runs.txt does not start with the number of runs", folder);
      $finish;
    end

    run_name = "reset";
    apply_reset();
    for (run = 0; run < runs; run++) begin
      count = $fscanf(list, "%s\n", name);
      if (count != 1) begin
        $display("error: %s/runs.txt lists fewer than %0d runs", folder, runs);
        $finish;
      end
      load_run({folder, "/", name});
      trim_run();
    end
    $fclose(list);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
