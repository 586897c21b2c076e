// Fine path of the model for the linearity bench: taps, latches, decoder and code join over many stops.

`timescale 1ns / 1fs

module linearity_model;

  localparam int WIDTH = 24;

  // PARAMETERS
  // One "name index value" line each, times in ns, written by bench/linearity.py.
  real period, duty, ref_offset, stop_delay, count_delay, copy_delay;
  real front[1:8];          // tap k's front after tap 0's, the line's own traversal
  real width[1:8];          // tap k's front to its back at 50% duty
  real front_offset[1:8];   // latch k, sampling offset of its tap's front
  real back_offset[1:8];    // latch k, sampling offset of its tap's back
  real span, start, step;
  int  stops, seed, sweep;

  string parameter_file, value_file;

  localparam int SCALARS = 12;
  localparam int VALUES = SCALARS + 4 * 8;

  task automatic read_parameters();
    int           fd, index, fields, line, item;
    bit [VALUES-1:0] seen;
    logic [8*16:1] name;
    real          number;
    fd = $fopen(parameter_file, "r");
    if (fd == 0)
      $fatal(1, "linearity_model: cannot open %s", parameter_file);
    seen = 0;
    line = 0;
    while (!$feof(fd)) begin
      line++;
      fields = $fscanf(fd, "%s %d %f\n", name, index, number);
      if (fields != 3)
        $fatal(1, "linearity_model: %s: line %0d is not 'name index value'", parameter_file, line);
      item = -1;
      case (name)
        "period":       begin period = number;       item = 0;  end
        "duty":         begin duty = number;         item = 1;  end
        "ref_offset":   begin ref_offset = number;   item = 2;  end
        "stop_delay":   begin stop_delay = number;   item = 3;  end
        "count_delay":  begin count_delay = number;  item = 4;  end
        "copy_delay":   begin copy_delay = number;   item = 5;  end
        "start":        begin start = number;        item = 6;  end
        "span":         begin span = number;         item = 7;  end
        "step":         begin step = number;         item = 8;  end
        "stops":        begin stops = int'(number);  item = 9;  end
        "seed":         begin seed = int'(number);   item = 10; end
        "sweep":        begin sweep = int'(number);  item = 11; end
        default:
          if (index >= 1 && index <= 8)
            case (name)
              "front":        begin front[index] = number;        item = SCALARS + index - 1;      end
              "width":        begin width[index] = number;        item = SCALARS + 7 + index;      end
              "front_offset": begin front_offset[index] = number; item = SCALARS + 15 + index;     end
              "back_offset":  begin back_offset[index] = number;  item = SCALARS + 23 + index;     end
              default: ;
            endcase
      endcase
      if (item < 0)
        $fatal(1, "linearity_model: %s: line %0d names no parameter (%0s %0d)", parameter_file, line, name, index);
      if (seen[item])
        $fatal(1, "linearity_model: %s: line %0d repeats %0s %0d", parameter_file, line, name, index);
      seen[item] = 1;
    end
    $fclose(fd);
    if (!(&seen))
      $fatal(1, "linearity_model: %s lacks %0d of its %0d values", parameter_file, VALUES - $countones(seen), VALUES);
  endtask

  // REFERENCE AND COLUMN COUNT
  // REF crosses mid-rail at n * period. The count steps count_delay after
  // each rising edge, and the copy takes the count on each falling edge.
  logic             ref_clk = 0;
  logic [WIDTH-1:0] count = '1;   // 0 from REF edge 0 on
  logic [WIDTH-1:0] copy = '1;
  bit               ready = 0;

  always @(posedge ref_clk) count <= #(count_delay) count + 1'b1;
  always @(negedge ref_clk) copy <= #(copy_delay) count;

  initial begin
    wait (ready);
    for (int n = 0; ; n++) begin
      #(n * period - $realtime) ref_clk = 1;
      #(n * period + duty * period - $realtime) ref_clk = 0;
    end
  end

  // TAPS
  // Each tap is carried as the times of its latest mid-rail crossings. Odd
  // taps are inverted, so their front falls. The back follows the front by
  // the tap's width at 50% duty, moved with REF's falling edge.
  real tap_rise[1:8], tap_fall[1:8];

  for (genvar k = 1; k <= 8; k++) begin : taps
    localparam bit RISING = (k % 2 == 0);
    initial begin
      tap_rise[k] = -1.0e30;
      tap_fall[k] = -1.0e30;
      wait (ready);
      for (int n = 0; ; n++) begin
        #(n * period + ref_offset + front[k] - $realtime);
        if (RISING) tap_rise[k] = $realtime; else tap_fall[k] = $realtime;
        #(n * period + ref_offset + front[k] + width[k] + (duty - 0.5) * period - $realtime);
        if (RISING) tap_fall[k] = $realtime; else tap_rise[k] = $realtime;
      end
    end
  end

  // STOPS
  // The stops are drawn in one sequence: at random over span from start, or
  // start + i * step in a sweep. The model is periodic, so each stop is
  // simulated in a window of two periods from REF edge 1 + 2 * window, moved
  // by whole periods into the window's first one, and its value is moved
  // back by as many codes.
  localparam int COLUMNS = 16;

  real phases[];
  real rise_offset[1:8], fall_offset[1:8];   // an even tap's front rises, an odd tap's falls
  int  windows;
  int  value_fd;

  initial begin
    int draw;
    if (!$value$plusargs("parameters=%s", parameter_file) || !$value$plusargs("values=%s", value_file))
      $fatal(1, "linearity_model: give +parameters=FILE and +values=FILE");
    read_parameters();
    if (period <= 0 || duty <= 0 || duty >= 1 || stops <= 0 || (sweep ? step <= 0 : span <= 0))
      $fatal(1, "linearity_model: period, duty, stops, step or span out of range");
    if (stop_delay <= 0 || stop_delay >= 2.0)
      $fatal(1, "linearity_model: stop buffer delay of %f ns is outside 0 to 2 ns", stop_delay);
    for (int k = 1; k <= 8; k++)
      if (width[k] + (duty - 0.5) * period <= 0 || width[k] + (duty - 0.5) * period >= period)
        $fatal(1, "linearity_model: tap %0d's back does not fall between its fronts", k);
    for (int k = 1; k <= 8; k++) begin
      rise_offset[k] = (k % 2 == 0) ? front_offset[k] : back_offset[k];
      fall_offset[k] = (k % 2 == 0) ? back_offset[k] : front_offset[k];
    end
    phases = new[stops];
    draw = seed;
    for (int i = 0; i < stops; i++)
      phases[i] = sweep ? start + i * step : start + span * ($unsigned($random(draw)) / 4294967296.0);
    windows = (stops + COLUMNS - 1) / COLUMNS;
    value_fd = $fopen(value_file, "w");
    if (value_fd == 0)
      $fatal(1, "linearity_model: cannot write %s", value_file);
    ready = 1;
    #(2 * windows * period + 2 * period);
    $fclose(value_fd);
    $finish;
  end

  // COLUMNS
  // Sixteen copies of the column's fine path share the taps and the count,
  // each with its own stop in every window. The code is read 2 ns after
  // STOP, where it is valid.
  for (genvar c = 0; c < COLUMNS; c++) begin : columns
    logic             stop_clock = 0;
    logic [8:1]       q, qb, latched;
    logic [2:0]       code;
    logic [WIDTH-1:0] count_at_stop = 0, copy_at_stop = 0;
    logic [WIDTH+2:0] value;

    for (genvar k = 1; k <= 8; k++) begin : latches
      dll_model_latch phase_latch (.rise_time(tap_rise[k]), .fall_time(tap_fall[k]), .rise_offset(rise_offset[k]),
                                   .fall_offset(fall_offset[k]), .clk(stop_clock), .q(q[k]), .qb(qb[k]));
      assign latched[k] = (k % 2 == 0) ? q[k] : qb[k];
    end

    dll_model_decoder decoder (.s(latched), .code(code));
    dll_model_join #(.WIDTH(WIDTH)) join_counts (.count(count_at_stop), .copy(copy_at_stop), .code(code),
                                                 .value(value));

    initial begin
      int  trial, first, shift;
      real phase;
      wait (ready);
      for (int w = 0; w < windows; w++) begin
        trial = w * COLUMNS + c;
        if (trial >= stops)
          break;
        first = 1 + 2 * w;
        shift = $floor(phases[trial] / period);
        phase = phases[trial] - shift * period;
        #(first * period + phase - $realtime);
        count_at_stop = count;
        copy_at_stop = copy;
        #(stop_delay) stop_clock = 1;
        #(2.0 - stop_delay);
        $fwrite(value_fd, "%0d %.6f %0d %0d\n", trial, phases[trial], code,
                $signed(value) - 8 * (first - shift));
        stop_clock = 0;
      end
    end
  end

endmodule
