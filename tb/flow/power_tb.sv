`timescale 1ps/1fs

module power_tb;

  localparam real PERIOD = 4000.0;
  localparam real TAP = 6.4;
  localparam real SET_POINT = 8.5 * TAP;
  localparam real WINDOW = 20.0;
  localparam real DIV_DELAY = 50.0;
  localparam real JITTER = 1.5;
  localparam real LAUNCH = 100.0;
  localparam real DTC_LSB = 0.507 * TAP / 6.27;

  // The model reads the codes 600 ps after ref rises, once they have settled in a timed
  // netlist (500 ps in the SDC), and every check and trace line is taken at 1500 ps.
  localparam real MODEL_READ = 600.0;
  localparam real SAMPLE = 1500.0;

  // DCO: f = A / (B - x) GHz, x = band W + fine, as in the logic bench at tt
  localparam real DCO_A = 37940.0;
  localparam real DCO_B = 9253.0;
  localparam int BAND_STEP_MODEL = 180;
  localparam int MAP_TRUE = 1;

  // ILFD divide-by-2 zone, in DCO over free-running frequency
  localparam real HALF_LOW = 1.5;
  localparam real HALF_HIGH = 2.5;
  localparam real THIRD_LOW = 2.9;
  localparam real THIRD_HIGH = 3.1;

  localparam int N2 = 16;
  localparam int LOCK_LIMIT = 20000;
  localparam int DCC_LIMIT = 1000;
  localparam int SETTLE = 100;
  localparam int STATE_TRACK = 7;
  localparam int STATUS_ADDRESS = 8;
  localparam int DCC_DONE_BIT = 12;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] q = 16'h0000;
  logic in1 = 1'b0;
  logic in2 = 1'b0;
  logic divq_i = 1'b0;
  logic divq_q = 1'b0;
  logic cmp_q = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic [7:0] fine;
  logic [4:0] band;
  logic [3:0] ilfd_code, n, state;
  logic sync, dco_en, cmp_clk, det_rst, det_chop, locked, cal_fail;
  logic [4:0] dcc_code;
  logic [9:0] dtc_code;

  hcg_ctrl dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  real phase, f_dco, f0, f_div;
  int ratio, div_edges, seed, cycle;
  bit div_held;

  function automatic real dco_ghz(input real band_value, input real fine_value);
    return DCO_A / (DCO_B - (band_value * BAND_STEP_MODEL + fine_value));
  endfunction

  function automatic real wrap(input real value, input real span);
    return value - span * $floor(value / span + 0.5);
  endfunction

  function automatic int division(input real dco, input real free);
    real ratio_in;
    if (dco <= 0.0) return 0;
    ratio_in = dco / free;
    if (ratio_in >= HALF_LOW && ratio_in <= HALF_HIGH) return 2;
    if (ratio_in >= THIRD_LOW && ratio_in <= THIRD_HIGH) return 3;
    return 0;
  endfunction

  // DCO, ILFD, divider, TDC and lock window, one reference cycle at a time
  always @(posedge ref_clk) begin
    real since, error, delay, next_phase, period_div, x;
    logic [15:0] taps;
    int first, last;

    #(MODEL_READ);
    cycle++;

    // tdc and window sample of this edge, at ref delayed by the DTC's code for it
    if (div_held || f_div <= 0.0) begin
      taps = 16'h0000;
      in1 <= #(LAUNCH) 1'b0;
      in2 <= #(LAUNCH) 1'b0;
    end else begin
      period_div = 1.0 / f_div;
      since = (phase - $floor(phase)) * period_div + JITTER * ($random(seed) % 1000) / 1000.0;
      if (!$isunknown(dtc_code)) since += DTC_LSB * dtc_code;
      for (int k = 0; k < 16; k++) begin
        x = since - (k + 1) * TAP;
        taps[k] = x - period_div * $floor(x / period_div) < period_div / 2.0;
      end
      error = wrap(since - SET_POINT, period_div);
      in1 <= #(LAUNCH) (error < WINDOW && error > -WINDOW);
      in2 <= #(LAUNCH) (error < 2.0 * WINDOW && error > -2.0 * WINDOW);
    end
    q <= #(LAUNCH) taps;

    // oscillators at this cycle's codes
    f_dco = dco_en === 1'b1 ? dco_ghz(band, fine) : 0.0;
    f0 = dco_ghz(2.0 * ilfd_code + MAP_TRUE, 128.0) / 2.0;
    ratio = division(f_dco, f0);
    f_div = (ratio == 0 ? f0 : f_dco / ratio) / (n + 1) * 1.0e-3;

    // divider, held by sync and restarted on the edge that releases it
    // Its edges run MODEL_READ behind the phase that the tdc reads. Only the frequency
    // detector sees them, and it reads no fixed phase.
    if (sync) begin
      div_held = 1'b1;
    end else begin
      if (div_held) begin
        div_held = 1'b0;
        phase = -DIV_DELAY * f_div;
      end
      next_phase = phase + f_div * PERIOD;
      first = $rtoi($floor(phase)) + 1;
      last = $rtoi($floor(next_phase));
      for (int m = first; m <= last; m++) begin
        delay = (m - phase) / f_div;
        if (delay < 0.0) delay = 0.0;
        div_edges++;
        case (div_edges % 4)
          0: begin divq_i <= #(delay) 1'b0; divq_q <= #(delay) 1'b0; end
          1: begin divq_i <= #(delay) 1'b1; divq_q <= #(delay) 1'b0; end
          2: begin divq_i <= #(delay) 1'b1; divq_q <= #(delay) 1'b1; end
          default: begin divq_i <= #(delay) 1'b0; divq_q <= #(delay) 1'b1; end
        endcase
      end
      phase = next_phase;
    end
  end

  // duty detector and comparator, chopped, duty in millipercent
  localparam int DUTY_AT_ZERO = 50000 - 16 * 600 - 1400;
  localparam int DUTY_STEP = 600;
  localparam int COMPARATOR_OFFSET = 900;

  always @(posedge cmp_clk) begin
    int duty, signal;
    duty = DUTY_AT_ZERO + DUTY_STEP * int'(dcc_code);
    signal = det_chop ? 50000 - duty : duty - 50000;
    #50 cmp_q = (signal + COMPARATOR_OFFSET) > 0;
  end

  // port trace, compared between the RTL and the netlist
  int trace_file = 0;

  always @(posedge ref_clk) begin
    #(SAMPLE);
    if (trace_file != 0)
      $fdisplay(trace_file, "%0d %h %h %h %h %b%b %h %b%b%b %b%b %h %h",
                cycle, fine, band, ilfd_code, n, sync, dco_en, dcc_code, cmp_clk, det_rst, det_chop,
                locked, cal_fail, state, reg_read_data);
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_address = 4'(STATUS_ADDRESS);
  endtask

  string vcd_name, trace_name, sdf_name;
  int window_cycles, lock_cycle, dcc_cycle, start_cycle, held, fine_low, fine_high, band_start, band_steps;
  bit dcc_started, dcc_done;
  realtime window_start, window_end;

  initial begin
    seed = 1;
    cycle = 0;
    div_edges = 0;
    f_div = 0.0;
    phase = 0.0;
    div_held = 1'b0;
    if ($value$plusargs("trace=%s", trace_name)) trace_file = $fopen(trace_name, "w");
    if ($value$plusargs("sdf=%s", sdf_name)) $sdf_annotate(sdf_name, dut);

    // reset, then the map offset and N2 over the bus
    repeat (3) @(posedge ref_clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    write_register(4'h2, 16'(MAP_TRUE));
    write_register(4'h0, 16'(N2));
    start_cycle = cycle;

    // cold start until tracking with the lock flag
    lock_cycle = -1;
    while (cycle - start_cycle < LOCK_LIMIT && cal_fail !== 1'b1) begin
      @(posedge ref_clk);
      #(SAMPLE);
      if (state == STATE_TRACK && locked === 1'b1) begin
        lock_cycle = cycle - start_cycle;
        break;
      end
    end
    if (lock_cycle < 0) begin
      $display("error: no lock within %0d cycles (state %0d, cal_fail %b)", LOCK_LIMIT, state, cal_fail);
      $fatal(1);
    end

    // duty-cycle search, which starts once locked
    dcc_cycle = -1;
    dcc_started = 1'b0;
    repeat (DCC_LIMIT) begin
      @(posedge ref_clk);
      #(SAMPLE);
      if (det_rst === 1'b0) dcc_started = 1'b1;
      dcc_done = reg_read_data[DCC_DONE_BIT];
      if (dcc_started && det_rst === 1'b1 && dcc_done === 1'b1) begin
        dcc_cycle = cycle - start_cycle;
        break;
      end
    end
    if (dcc_cycle < 0) begin
      $display("error: duty-cycle search not done within %0d cycles of lock", DCC_LIMIT);
      $fatal(1);
    end
    repeat (SETTLE) @(posedge ref_clk);

    // activity window
    // It opens and closes 10 ps before a rising edge, so it holds exactly window_cycles
    // periods with both of their edges, and read_vcd divides the toggles by that span.
    if (!$value$plusargs("vcd=%s", vcd_name)) vcd_name = "power.vcd";
    if (!$value$plusargs("cycles=%d", window_cycles)) window_cycles = 2000;
    @(posedge ref_clk);
    #(PERIOD - 10.0);
    window_start = $realtime;
    $dumpfile(vcd_name);
    $dumpvars(2, dut);
    held = 0;
    fine_low = 255;
    fine_high = 0;
    band_start = band;
    band_steps = 0;
    repeat (window_cycles) begin
      @(posedge ref_clk);
      #(SAMPLE);
      if (state == STATE_TRACK && locked === 1'b1) held++;
      if (fine < fine_low) fine_low = fine;
      if (fine > fine_high) fine_high = fine;
      if (band != band_start) band_steps++;
    end
    #(PERIOD - SAMPLE - 10.0);
    window_end = $realtime;

    // read_vcd ends the span at the last time stamp, so the closing time is stamped
    // with a dump of unchanged values
    $dumpall;
    $dumpflush;

    $display("lock_cycles = %0d", lock_cycle);
    $display("dcc_done_cycles = %0d", dcc_cycle);
    $display("window_cycles = %0d", window_cycles);
    $display("window_start_ps = %0.0f", window_start);
    $display("window_end_ps = %0.0f", window_end);
    $display("window_locked_cycles = %0d", held);
    $display("window_fine_low = %0d", fine_low);
    $display("window_fine_high = %0d", fine_high);
    $display("band = %0d", band);
    $display("ilfd_code = %0d", ilfd_code);
    $display("dcc_code = %0d", dcc_code);
    if (held != window_cycles || band_steps != 0) begin
      $display("error: lock lost or band moved in the window (%0d of %0d cycles locked, %0d with another band)",
               held, window_cycles, band_steps);
      $fatal(1);
    end
    if (trace_file != 0) $fclose(trace_file);
    $display("power_tb done");
    $finish;
  end

endmodule
