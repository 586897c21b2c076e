// Tables of the loop model, read once from the file named by +loop_tables=PATH.

`timescale 1ns / 1fs

package dll_model_tables;

  // FILE FORMAT
  // Plain text with fields separated by blanks. '#' starts a comment and
  // blank lines are skipped. A scalar is one line, "name value". A table is
  // a line "table name", a header line that names its columns, rows of
  // numbers, and a line "end". Every scalar and table below must appear
  // exactly once, each table with exactly these columns, and a table's
  // first column must rise strictly (pump_current_ua: its first two
  // columns, over a full grid). Anything else stops the simulation.
  //
  // Scalars:
  //   vdd_v                 supply
  //   filter_pf             capacitance on vctrl
  //   reset_kohm            on-resistance of the filter's reset switch
  //   buffer_rise_ps        detector input buffer, tap to ref_buf or fb_buf, rising
  //   buffer_fall_ps        the same, falling
  //   clock_buffer_ps       ref_buf to clk_ctrl
  //   flipflop_ps           detector, arming and slip flip-flops, clock to output
  //   overlap_ps            UP and DN both on, from the later of the two
  //   reset_ps              later of UP and DN to both flip-flops cleared
  //   sampler_threshold_ps  fb_buf reads late when it rises less than this before ref_buf
  //   sampler_ps            ref_buf to late
  //
  // Tables:
  //   line_delay_ns    vctrl_v s0_rise s0_fall s1_rise s1_fall ... s8_rise s8_fall
  //                    delay to tap k's rising or falling edge from the edge
  //                    of its input (REF at the pin for S0, tap k-1 else),
  //                    with the line settled at vctrl
  //   bias_lag_ns      vctrl_v p_ns n_ns
  //                    time constants of vbp behind vctrl and of vbn behind
  //                    vbp, each bias taken as the vctrl that sets it when
  //                    settled
  //   pump_current_ua  bias_v output_v up_ua dn_ua
  //                    pump currents with the line's bias set by bias_v and
  //                    the pump's output at output_v, one row for each pair
  //   pump_charge_ps   skew_ps charge_ps
  //                    skew is tap 8's edge less the tap-0 edge it is paired
  //                    with; charge is the cycle's net pump charge over the
  //                    DN current, positive for UP
  //
  // Rising stage outputs follow vbp and falling ones vbn, and the pump
  // follows vbn. Line delays are interpolated linearly in 1/delay, which
  // follows the stage current, and the other tables linearly. All hold
  // their end values outside the table, with one warning. Beyond the ends
  // of pump_charge_ps the charge grows with the pulse width: by one ps a ps
  // of skew below the table and by I_up/I_dn above it.

  localparam int STAGES = 9;
  localparam int LINE = 0;
  localparam int LAG = 1;
  localparam int PUMP = 2;
  localparam int CHARGE = 3;
  localparam int TABLES = 4;

  // SCALARS
  real vdd_v;
  real filter_pf;
  real reset_kohm;
  real buffer_rise_ps;
  real buffer_fall_ps;
  real clock_buffer_ps;
  real flipflop_ps;
  real overlap_ps;
  real reset_ps;
  real sampler_threshold_ps;
  real sampler_ps;

  // TABLES
  // Each is kept row by row; the line's delays are kept as 1/delay.
  real line_rows[$];
  real lag_rows[$];
  real pump_rows[$];
  real charge_rows[$];
  int  pump_outputs;      // output_v points for each bias_v
  real fraction;          // left by interval(), since Icarus takes no output arguments

  bit    loaded = 0;
  bit    warned = 0;
  string source;

  // PARSER STATE
  string words[$];
  int    line_number;
  string seen_names[$];

  function automatic string table_name(input int which);
    case (which)
      LINE:    return "line_delay_ns";
      LAG:     return "bias_lag_ns";
      PUMP:    return "pump_current_ua";
      default: return "pump_charge_ps";
    endcase
  endfunction

  function automatic int table_columns(input int which);
    case (which)
      LINE:    return 1 + 2 * STAGES;
      LAG:     return 3;
      PUMP:    return 4;
      default: return 2;
    endcase
  endfunction

  function automatic string column_name(input int which, input int column);
    if (which == LINE && column == 0)
      return "vctrl_v";
    if (which == LINE)
      return $sformatf("s%0d_%s", (column - 1) / 2, (column % 2) ? "rise" : "fall");
    if (which == LAG)
      return (column == 0) ? "vctrl_v" : (column == 1) ? "p_ns" : "n_ns";
    if (which == PUMP)
      return (column == 0) ? "bias_v" : (column == 1) ? "output_v" : (column == 2) ? "up_ua" : "dn_ua";
    return (column == 0) ? "skew_ps" : "charge_ps";
  endfunction

  function automatic int table_rows(input int which);
    case (which)
      LINE:    return line_rows.size() / table_columns(LINE);
      LAG:     return lag_rows.size() / table_columns(LAG);
      PUMP:    return pump_rows.size() / table_columns(PUMP);
      default: return charge_rows.size() / table_columns(CHARGE);
    endcase
  endfunction

  function automatic real entry(input int which, input int row, input int column);
    int index;
    index = row * table_columns(which) + column;
    case (which)
      LINE:    return line_rows[index];
      LAG:     return lag_rows[index];
      PUMP:    return pump_rows[index];
      default: return charge_rows[index];
    endcase
  endfunction

  function automatic void keep(input int which, input real value);
    case (which)
      LINE:    line_rows.push_back(value);
      LAG:     lag_rows.push_back(value);
      PUMP:    pump_rows.push_back(value);
      default: charge_rows.push_back(value);
    endcase
  endfunction

  // NUMBERS AND WORDS
  function automatic bit is_digit(input byte c);
    return c >= 8'd48 && c <= 8'd57;
  endfunction

  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (text.len() == 0)
      return 0;
    if (text[0] == "+" || text[0] == "-")
      i = 1;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return i == text.len();
  endfunction

  // Icarus reads "\t" and "\r" in a literal as plain letters, so blanks are
  // compared by code.
  function automatic bit is_blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic void split(input string line);
    int  start;
    byte c;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : 8'd32;
      if (c == "#" || is_blank(c)) begin
        if (start >= 0)
          words.push_back(line.substr(start, i - 1));
        start = -1;
        if (c == "#")
          break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic real number(input string text);
    if (!is_number(text))
      $fatal(1, "%s:%0d: '%s' is not a number", source, line_number, text);
    return text.atoreal();
  endfunction

  function automatic void claim(input string name);
    foreach (seen_names[i])
      if (seen_names[i] == name)
        $fatal(1, "%s:%0d: '%s' is given twice", source, line_number, name);
    seen_names.push_back(name);
  endfunction

  // Icarus mis-compares strings in a case statement, so names go through
  // if chains.
  function automatic void set_scalar(input string name, input real value);
    if (name == "vdd_v")                     vdd_v = value;
    else if (name == "filter_pf")            filter_pf = value;
    else if (name == "reset_kohm")           reset_kohm = value;
    else if (name == "buffer_rise_ps")       buffer_rise_ps = value;
    else if (name == "buffer_fall_ps")       buffer_fall_ps = value;
    else if (name == "clock_buffer_ps")      clock_buffer_ps = value;
    else if (name == "flipflop_ps")          flipflop_ps = value;
    else if (name == "overlap_ps")           overlap_ps = value;
    else if (name == "reset_ps")             reset_ps = value;
    else if (name == "sampler_threshold_ps") sampler_threshold_ps = value;
    else if (name == "sampler_ps")           sampler_ps = value;
    else $fatal(1, "%s:%0d: unknown quantity '%s'", source, line_number, name);
  endfunction

  function automatic int find_table(input string name);
    for (int which = 0; which < TABLES; which++)
      if (table_name(which) == name)
        return which;
    $fatal(1, "%s:%0d: unknown table '%s'", source, line_number, name);
    return -1;
  endfunction

  function automatic void check_header(input int which);
    if (words.size() != table_columns(which))
      $fatal(1, "%s:%0d: table %s needs %0d columns, the header names %0d",
             source, line_number, table_name(which), table_columns(which), words.size());
    foreach (words[i])
      if (words[i] != column_name(which, i))
        $fatal(1, "%s:%0d: column %0d of table %s must be '%s', not '%s'",
               source, line_number, i + 1, table_name(which), column_name(which, i), words[i]);
  endfunction

  function automatic void add_row(input int which);
    int  rows;
    real first;
    real second;
    real value;
    if (words.size() != table_columns(which))
      $fatal(1, "%s:%0d: %0d values in a row of table %s, its header names %0d",
             source, line_number, words.size(), table_name(which), table_columns(which));
    rows = table_rows(which);
    first = number(words[0]);
    second = number(words[1]);

    // GRID ORDER
    if (which == PUMP) begin
      if (rows > 0 && first == entry(PUMP, rows - 1, 0)) begin
        if (second <= entry(PUMP, rows - 1, 1))
          $fatal(1, "%s:%0d: output_v must rise within each bias_v", source, line_number);
      end else if (rows > 0 && first < entry(PUMP, rows - 1, 0)) begin
        $fatal(1, "%s:%0d: bias_v must rise", source, line_number);
      end
    end else if (rows > 0 && first <= entry(which, rows - 1, 0)) begin
      $fatal(1, "%s:%0d: the first column of table %s must rise", source, line_number, table_name(which));
    end

    // VALUES
    keep(which, first);
    for (int column = 1; column < table_columns(which); column++) begin
      value = number(words[column]);
      if ((which == LINE || which == LAG) && value <= 0)
        $fatal(1, "%s:%0d: %s must be positive", source, line_number, column_name(which, column));
      if (which == PUMP && column >= 2 && value < 0)
        $fatal(1, "%s:%0d: pump currents must not be negative", source, line_number);
      keep(which, (which == LINE) ? 1.0 / value : value);
    end
  endfunction

  // Every bias_v must carry the same output_v points.
  function automatic void check_pump_grid();
    int rows;
    rows = table_rows(PUMP);
    pump_outputs = 1;
    while (pump_outputs < rows && entry(PUMP, pump_outputs, 0) == entry(PUMP, 0, 0))
      pump_outputs++;
    if (pump_outputs < 2 || rows / pump_outputs < 2 || rows % pump_outputs != 0)
      $fatal(1, "%s: pump_current_ua needs at least two bias_v and two output_v points on a full grid", source);
    for (int row = 0; row < rows; row++) begin
      if (entry(PUMP, row, 0) != entry(PUMP, row - row % pump_outputs, 0)
          || entry(PUMP, row, 1) != entry(PUMP, row % pump_outputs, 1))
        $fatal(1, "%s: pump_current_ua is not a full grid of bias_v and output_v", source);
    end
  endfunction

  function automatic void read_file(input string path);
    int    handle;
    string line;
    int    which;
    bit    header_read;
    string required[$];
    bit    found;

    source = path;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "loop tables: cannot open '%s'", path);
    line_number = 0;
    which = -1;
    while ($fgets(line, handle)) begin
      line_number++;
      split(line);
      if (words.size() == 0)
        continue;

      // INSIDE A TABLE
      if (which >= 0) begin
        if (words.size() == 1 && words[0] == "end") begin
          if (table_rows(which) < 2)
            $fatal(1, "%s:%0d: table %s needs at least two rows", source, line_number, table_name(which));
          which = -1;
        end else if (!header_read) begin
          check_header(which);
          header_read = 1;
        end else begin
          add_row(which);
        end
        continue;
      end

      // TABLE START OR SCALAR
      if (words[0] == "table") begin
        if (words.size() != 2)
          $fatal(1, "%s:%0d: 'table' takes one name", source, line_number);
        which = find_table(words[1]);
        claim(words[1]);
        header_read = 0;
      end else begin
        if (words.size() != 2)
          $fatal(1, "%s:%0d: a quantity line is 'name value'", source, line_number);
        set_scalar(words[0], number(words[1]));
        claim(words[0]);
      end
    end
    $fclose(handle);
    if (which >= 0)
      $fatal(1, "%s: table %s has no 'end'", source, table_name(which));

    // COMPLETENESS
    required = '{"vdd_v", "filter_pf", "reset_kohm", "buffer_rise_ps", "buffer_fall_ps", "clock_buffer_ps",
                 "flipflop_ps", "overlap_ps", "reset_ps", "sampler_threshold_ps", "sampler_ps",
                 "line_delay_ns", "bias_lag_ns", "pump_current_ua", "pump_charge_ps"};
    foreach (required[i]) begin
      found = 0;
      foreach (seen_names[j])
        if (seen_names[j] == required[i])
          found = 1;
      if (!found)
        $fatal(1, "%s: '%s' is missing", source, required[i]);
    end
    check_pump_grid();
    if (vdd_v <= 0 || filter_pf <= 0 || reset_kohm <= 0)
      $fatal(1, "%s: vdd_v, filter_pf and reset_kohm must be positive", source);
    if (buffer_rise_ps < 0 || buffer_fall_ps < 0 || clock_buffer_ps < 0 || flipflop_ps < 0 || overlap_ps < 0
        || reset_ps < 0 || sampler_ps < 0)
      $fatal(1, "%s: delays must not be negative", source);
  endfunction

  // Reads the file on the first call, so any module may ask at time zero.
  function automatic void load();
    string path;
    if (loaded)
      return;
    if (!$value$plusargs("loop_tables=%s", path))
      $fatal(1, "loop tables: no +loop_tables=PATH given");
    read_file(path);
    loaded = 1;
  endfunction

  // Starting vctrl: VDD, as after reset, unless +vctrl_start_v=V sets a
  // precharge.
  function automatic real vctrl_start();
    real start;
    load();
    if (!$value$plusargs("vctrl_start_v=%f", start))
      start = vdd_v;
    return start;
  endfunction

  // LOOKUPS
  function automatic void note_range(input int which, input real value, input real low, input real high);
    if ((value < low || value > high) && !warned) begin
      $display("warning: %s read at %g, outside %g to %g; end values held", table_name(which), value, low, high);
      warned = 1;
    end
  endfunction

  // Row below x among rows first, first + step, ... (count of them) of a
  // rising column, clamped to the end intervals. Its fraction towards the
  // next row is left in fraction.
  function automatic int interval(input int which, input int column, input int first, input int step,
                                  input int count, input real x);
    int  low;
    int  high;
    int  middle;
    real below;
    real above;
    low = 0;
    high = count - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (entry(which, first + middle * step, column) <= x)
        low = middle;
      else
        high = middle;
    end
    below = entry(which, first + low * step, column);
    above = entry(which, first + (low + 1) * step, column);
    note_range(which, x, entry(which, first, column), entry(which, first + (count - 1) * step, column));
    fraction = (x - below) / (above - below);
    fraction = (fraction < 0) ? 0.0 : (fraction > 1) ? 1.0 : fraction;
    return first + low * step;
  endfunction

  // Delay in ns of one stage's rising or falling output edge.
  function automatic real line_delay(input int stage, input bit rising, input real vctrl);
    int  row;
    int  column;
    load();
    column = 1 + 2 * stage + (rising ? 0 : 1);
    row = interval(LINE, 0, 0, 1, table_rows(LINE), vctrl);
    return 1.0 / (entry(LINE, row, column) * (1 - fraction) + entry(LINE, row + 1, column) * fraction);
  endfunction

  // Time constant in ns of vbp (p) or vbn behind its input.
  function automatic real bias_lag(input bit p, input real bias);
    int  row;
    load();
    row = interval(LAG, 0, 0, 1, table_rows(LAG), bias);
    return entry(LAG, row, p ? 1 : 2) * (1 - fraction) + entry(LAG, row + 1, p ? 1 : 2) * fraction;
  endfunction

  // Pump current in A, bilinear over bias and output.
  function automatic real pump_current(input bit up, input real bias, input real output_v);
    int  row;
    int  corner;
    int  biases;
    real along_bias;
    real along_output;
    real low;
    real high;
    int  column;
    load();
    biases = table_rows(PUMP) / pump_outputs;
    column = up ? 2 : 3;
    row = interval(PUMP, 0, 0, pump_outputs, biases, bias);
    along_bias = fraction;
    corner = interval(PUMP, 1, row, 1, pump_outputs, output_v);
    along_output = fraction;
    low = entry(PUMP, corner, column) * (1 - along_output) + entry(PUMP, corner + 1, column) * along_output;
    corner = corner + pump_outputs;
    high = entry(PUMP, corner, column) * (1 - along_output) + entry(PUMP, corner + 1, column) * along_output;
    return 1e-6 * (low * (1 - along_bias) + high * along_bias);
  endfunction

  // Net charge of one cycle over the DN current, in s, for a skew in s.
  function automatic real pump_charge(input real skew, input real up_over_dn);
    int  row;
    int  last;
    real skew_ps;
    load();
    skew_ps = skew * 1e12;
    last = table_rows(CHARGE) - 1;
    if (skew_ps < entry(CHARGE, 0, 0))
      return 1e-12 * (entry(CHARGE, 0, 1) + (skew_ps - entry(CHARGE, 0, 0)));
    if (skew_ps > entry(CHARGE, last, 0))
      return 1e-12 * (entry(CHARGE, last, 1) + up_over_dn * (skew_ps - entry(CHARGE, last, 0)));
    row = interval(CHARGE, 0, 0, 1, last + 1, skew_ps);
    return 1e-12 * (entry(CHARGE, row, 1) * (1 - fraction) + entry(CHARGE, row + 1, 1) * fraction);
  endfunction

endpackage
