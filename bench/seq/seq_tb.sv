`timescale 1ps / 1ps

module seq_tb;

  // TIMING
  localparam longint PERIOD = 195312;  // p1 at 5.12 MHz
  localparam longint HIGH = 90000;
  localparam longint SETTLE = 1;       // outputs are compared this long after each event

  // A release this close to a rising edge may be taken by that edge or by the next one, as a
  // synchroniser flop in its setup or hold window would. Both outcomes are legal there, nothing else.
  localparam longint WINDOW = 100;

  // SEQUENCE
  localparam int RESET_CYCLES = 12;
  localparam int VALID_CYCLES = 10;
  localparam int PD_EDGE = 2;
  localparam int RST_EDGE = PD_EDGE + RESET_CYCLES;
  localparam int VALID_EDGE = RST_EDGE + VALID_CYCLES;

  // EVENT KINDS
  localparam int CLK_RISE = 0;
  localparam int CLK_FALL = 1;
  localparam int EN_RISE = 2;
  localparam int EN_FALL = 3;
  localparam int RSTN_RISE = 4;
  localparam int RSTN_FALL = 5;
  localparam int POWER_ON = 6;

  // COVERAGE BINS
  localparam int WAKES_TO_VALID = 0;
  localparam int RELEASES_TAKING_EDGE = 1;
  localparam int RELEASES_MISSING_EDGE = 2;
  localparam int EN_PULSES_MID_WAKE = 3;
  localparam int RESETS_DURING_WAKE = 4;
  localparam int STOPS_ON_RISING_EDGE = 5;
  localparam int STOPS_ON_FALLING_EDGE = 6;
  localparam int RELEASES_WHILE_STOPPED = 7;
  localparam int BINS = 8;

  logic clk, en, rst_n;
  wire  pd, rst, valid;

  demwake_seq dut (
    .clk  (clk),
    .rst_n(rst_n),
    .en   (en),
    .pd   (pd),
    .rst  (rst),
    .valid(valid)
  );

  integer seed;
  int     cycles;
  int     compares;
  int     failures;
  int     coverage[BINS];
  int     cause;  // one bit for each kind of event applied at this time

  // REFERENCE MODEL
  // The state is the count of rising edges taken since the release. After a release near an edge
  // the model carries two counts, one apart, until the outputs show which one the design took.
  bit     awake;
  int     edges_late;
  int     edges_early;
  bit     late_legal;
  bit     early_legal;
  longint release_time;
  longint last_rise_time;

  function automatic logic [2:0] expected(int edges);
    return {edges < PD_EDGE, edges < RST_EDGE, edges >= VALID_EDGE};
  endfunction

  function automatic string show(logic [2:0] value);
    return $sformatf("pd=%b rst=%b valid=%b", value[2], value[1], value[0]);
  endfunction

  function automatic int advance(int edges);
    return edges < VALID_EDGE ? edges + 1 : edges;
  endfunction

  task automatic model_sleep();
    if (edges_late >= PD_EDGE && edges_late < VALID_EDGE) begin
      if (!en) coverage[EN_PULSES_MID_WAKE]++;
      if (!rst_n) coverage[RESETS_DURING_WAKE]++;
    end
    edges_late = 0;
    edges_early = 0;
    late_legal = 1'b1;
    early_legal = 1'b1;
  endtask

  task automatic model_release();
    release_time = $time;
    edges_late = 0;
    edges_early = ($time - last_rise_time <= WINDOW) ? 1 : 0;
    late_legal = 1'b1;
    early_legal = 1'b1;
  endtask

  task automatic model_edge();
    last_rise_time = $time;
    if (awake) begin
      if (edges_late == VALID_EDGE - 1) coverage[WAKES_TO_VALID]++;
      if ($time - release_time <= WINDOW) begin
        edges_early = advance(edges_late);
      end else begin
        edges_late = advance(edges_late);
        edges_early = advance(edges_early);
      end
    end
  endtask

  // COMPARE
  task automatic compare();
    logic [2:0] seen;
    bit late_match, early_match;
    string wanted;

    seen = {pd, rst, valid};
    late_match = late_legal && (seen === expected(edges_late));
    early_match = early_legal && (seen === expected(edges_early));
    compares++;

    if (!late_match && !early_match) begin
      failures++;
      if (late_legal && early_legal && edges_late != edges_early)
        wanted = {show(expected(edges_late)), " or ", show(expected(edges_early))};
      else
        wanted = show(expected(early_legal ? edges_early : edges_late));
      $display("mismatch at %0.3f ns after %s: %s, expected %s", $realtime / 1000.0, describe(cause), show(seen), wanted);
    end else begin
      if (late_legal && early_legal && late_match != early_match)
        coverage[early_match ? RELEASES_TAKING_EDGE : RELEASES_MISSING_EDGE]++;
      late_legal = late_match;
      early_legal = early_match;
    end
  endtask

  // STIMULUS
  function automatic int unsigned draw(int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  function automatic string name(int kind);
    case (kind)
      CLK_RISE:  return "clk rise";
      CLK_FALL:  return "clk fall";
      EN_RISE:   return "en rise";
      EN_FALL:   return "en fall";
      RSTN_RISE: return "rst_n rise";
      RSTN_FALL: return "rst_n fall";
      default:   return "power-on reset";
    endcase
  endfunction

  function automatic string describe(int kinds);
    string text;
    text = "";
    // Icarus 13 crashes on a conditional operator between strings, so this is spelled out.
    for (int kind = 0; kind <= POWER_ON; kind++) begin
      if (kinds[kind]) begin
        if (text != "") text = {text, " and "};
        text = {text, name(kind)};
      end
    end
    return text;
  endfunction

  // CLOCK STATE
  bit running;
  int stop_left;  // periods left with the clock stopped

  task automatic apply(int kind);
    bit was_awake;

    was_awake = awake;
    case (kind)
      CLK_RISE:  clk = 1'b1;
      CLK_FALL:  clk = 1'b0;
      EN_RISE:   en = 1'b1;
      EN_FALL:   en = 1'b0;
      RSTN_RISE: rst_n = 1'b1;
      RSTN_FALL: rst_n = 1'b0;
    endcase
    awake = en && rst_n;

    if (kind == CLK_RISE) model_edge();
    if (was_awake && !awake) model_sleep();
    if (!was_awake && awake) begin
      model_release();
      if ($time - last_rise_time > PERIOD) coverage[RELEASES_WHILE_STOPPED]++;
    end
  endtask

  // PENDING INPUT EVENTS
  localparam int SLOTS = 8;
  longint pending_time[SLOTS];
  int     pending_kind[SLOTS];
  bit     pending_used[SLOTS];

  task automatic schedule(longint time_ps, int kind);
    for (int slot = 0; slot < SLOTS; slot++) begin
      if (!pending_used[slot]) begin
        pending_time[slot] = time_ps;
        pending_kind[slot] = kind;
        pending_used[slot] = 1'b1;
        return;
      end
    end
    $fatal(1, "seq_tb: pending event list is full");
  endtask

  function automatic bit busy(int rise_kind, int fall_kind);
    for (int slot = 0; slot < SLOTS; slot++)
      if (pending_used[slot] && (pending_kind[slot] == rise_kind || pending_kind[slot] == fall_kind))
        return 1'b1;
    return 1'b0;
  endfunction

  // within WINDOW of an edge, exactly on it one time in four
  function automatic longint near(longint edge_time);
    if (draw(4) == 0) return edge_time;
    return edge_time + longint'(draw(2 * WINDOW + 1)) - WINDOW;
  endfunction

  function automatic string bin_name(int bin);
    case (bin)
      WAKES_TO_VALID:         return "wakes_to_valid";
      RELEASES_TAKING_EDGE:   return "releases_taking_near_edge";
      RELEASES_MISSING_EDGE:  return "releases_missing_near_edge";
      EN_PULSES_MID_WAKE:     return "en_pulses_mid_wake";
      RESETS_DURING_WAKE:     return "resets_during_wake";
      STOPS_ON_RISING_EDGE:   return "stops_on_rising_edge";
      STOPS_ON_FALLING_EDGE:  return "stops_on_falling_edge";
      default:                return "releases_while_stopped";
    endcase
  endfunction

  // PERIOD
  // Inputs are planned at the start of each period, then every event inside it is applied in time
  // order. Ties go in random order, so that both orders of a race are met.
  task automatic run_period();
    longint start;
    bit rise, fall;
    int pick;
    longint fall_time, rise_time;
    int count;
    longint event_time[SLOTS + 2];
    int event_kind[SLOTS + 2];
    int event_key[SLOTS + 2];
    longint swap_time;
    int swap_kind, swap_key;
    longint next_time;

    start = $time;
    rise = running;
    fall = running;

    // resume a stopped clock
    if (!running) begin
      stop_left--;
      if (stop_left <= 0) begin
        fall = 1'b1;
        rise = !clk;
        running = 1'b1;
      end
    end

    // plan en
    if (!busy(EN_RISE, EN_FALL)) begin
      pick = draw(1000);
      if (!en) begin
        if (pick < 12) schedule(start + draw(PERIOD), EN_RISE);
        else if (pick < 24) schedule(near(start + PERIOD), EN_RISE);
      end else if (pick < 10 && awake && edges_late >= PD_EDGE && edges_late < VALID_EDGE) begin
        fall_time = start + draw(PERIOD);
        schedule(fall_time, EN_FALL);
        schedule(fall_time + 1 + (draw(4) == 0 ? draw(10) : draw(2 * PERIOD)), EN_RISE);
      end else if (pick >= 10 && pick < 16 && rise && fall && awake && edges_late >= PD_EDGE) begin
        // the clock stops on the edge on which en falls, high or low
        stop_left = 2 + draw(6);
        running = 1'b0;
        if (draw(2) == 0) begin
          schedule(start, EN_FALL);
          fall = 1'b0;
          coverage[STOPS_ON_RISING_EDGE]++;
        end else begin
          schedule(start + HIGH, EN_FALL);
          coverage[STOPS_ON_FALLING_EDGE]++;
        end
        if (draw(2) == 0) schedule(start + HIGH + 1 + draw(stop_left * PERIOD - HIGH - 2), EN_RISE);
      end else if (pick >= 16 && pick < 24) begin
        schedule(start + draw(PERIOD), EN_FALL);
      end else if (pick >= 24 && pick < 28) begin
        schedule(near(start + PERIOD), EN_FALL);
      end
    end

    // plan rst_n
    if (!busy(RSTN_RISE, RSTN_FALL) && rst_n && draw(1000) < 5) begin
      fall_time = start + draw(PERIOD);
      rise_time = fall_time + 1 + draw(3 * PERIOD);
      if (draw(2) == 0) rise_time = near(start + ((rise_time - start) / PERIOD + 1) * PERIOD);
      if (rise_time <= fall_time) rise_time = fall_time + 1;
      schedule(fall_time, RSTN_FALL);
      schedule(rise_time, RSTN_RISE);
    end

    // collect and sort
    count = 0;
    if (rise) begin
      event_time[count] = start;
      event_kind[count] = CLK_RISE;
      event_key[count] = draw(1000);
      count++;
    end
    if (fall) begin
      event_time[count] = start + HIGH;
      event_kind[count] = CLK_FALL;
      event_key[count] = draw(1000);
      count++;
    end
    for (int slot = 0; slot < SLOTS; slot++) begin
      if (pending_used[slot] && pending_time[slot] < start + PERIOD) begin
        event_time[count] = pending_time[slot];
        event_kind[count] = pending_kind[slot];
        event_key[count] = draw(1000);
        pending_used[slot] = 1'b0;
        count++;
      end
    end
    for (int i = 1; i < count; i++) begin
      for (int j = i; j > 0; j--) begin
        if (event_time[j] < event_time[j - 1] ||
            (event_time[j] == event_time[j - 1] && event_key[j] < event_key[j - 1])) begin
          swap_time = event_time[j];
          swap_kind = event_kind[j];
          swap_key = event_key[j];
          event_time[j] = event_time[j - 1];
          event_kind[j] = event_kind[j - 1];
          event_key[j] = event_key[j - 1];
          event_time[j - 1] = swap_time;
          event_kind[j - 1] = swap_kind;
          event_key[j - 1] = swap_key;
        end
      end
    end

    // apply and compare
    for (int i = 0; i < count; i++) begin
      if (event_time[i] > $time) #(event_time[i] - $time);
      if (i == 0 || event_time[i] != event_time[i - 1]) cause = 0;
      cause[event_kind[i]] = 1'b1;
      apply(event_kind[i]);
      next_time = (i + 1 < count) ? event_time[i + 1] : start + PERIOD;
      if (next_time > $time + SETTLE) begin
        #(SETTLE);
        compare();
      end
    end
    #(start + PERIOD - $time);
  endtask

  // RUN
  integer seed_given;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "seq_tb: no +seed=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "seq_tb: no +cycles=N");
    seed_given = seed;
    compares = 0;
    failures = 0;
    for (int bin = 0; bin < BINS; bin++) coverage[bin] = 0;
    for (int slot = 0; slot < SLOTS; slot++) pending_used[slot] = 1'b0;
    running = 1'b1;
    stop_left = 0;
    last_rise_time = -PERIOD;
    release_time = -PERIOD;
    edges_late = 0;
    edges_early = 0;

    // power-on reset
    // The inputs are driven 1 ps in, once the design's processes wait on their edges, so that the
    // change from X is seen as a falling edge of rst_n.
    #1;
    clk = 1'b0;
    en = draw(2);
    rst_n = 1'b0;
    awake = 1'b0;
    model_sleep();
    cause = 1 << POWER_ON;
    #(SETTLE);
    compare();
    schedule(3 * PERIOD + draw(PERIOD), RSTN_RISE);
    #(PERIOD - $time);

    for (int cycle = 0; cycle < cycles; cycle++) run_period();

    // coverage
    for (int bin = 0; bin < BINS; bin++) begin
      $display("coverage %s %0d", bin_name(bin), coverage[bin]);
      if (coverage[bin] == 0) begin
        failures++;
        $display("uncovered %s", bin_name(bin));
      end
    end
    $display("end seed=%0d cycles=%0d compares=%0d failures=%0d", seed_given, cycles, compares, failures);
    $finish(0);
  end

endmodule
