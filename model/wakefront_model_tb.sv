// ============================================================================
// wakefront_model_tb.sv -- parameter reader and figure printer of the model
// ============================================================================
// Every problem prints "model: <reason>" and ends in $fatal, so vvp exits
// with a non-zero status and no figure is taken from a partial run.
module wakefront_model_tb;

  string SIDE [0:1] = '{"plus", "minus"};

  // ---------------------------------------------------------------- model inputs
  bit  evaluate = 0;
  real fs_hz, offset_hz, temp_k, source_ohm;
  real balun_lp_h, balun_lh_h, balun_k, balun_q, balun_qf_hz, balun_cw_f, rf_node_f;
  real x [0:15];
  real tau_s [0:15];
  real rsw_ohm [0:15];
  real y_re [0:7];
  real y_im [0:7];
  real h_i_re [0:3];
  real h_i_im [0:3];
  real h_q_re [0:3];
  real h_q_im [0:3];
  real nbb_v [0:3];
  real nbb_i [0:3];
  real nbb_vi [0:3];
  real ngm_i, ngm_q, ip3_d_v;

  // ---------------------------------------------------------------- model outputs
  real s11_db, reflection_re, reflection_im;
  real zin_side_re, zin_side_im, zport_re, zport_im;
  real gain_i_db, gain_q_db, image_rejection_db, fs_rejection_db, h5_rel_db;
  real nf_db, iip3_dbm;
  real emf_side_re, emf_side_im, zth_side_re, zth_side_im;
  real noise_i [0:4];
  real noise_q [0:4];

  wakefront_model model (.*);

  // ---------------------------------------------------------------- helpers
  string path;
  int    file;
  int    line_number;

  task automatic fail(input string reason);
    $display("model: %s", reason);
    $fatal(1);
  endtask

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // [sign] digits [. digits] [e|E [sign] digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // next line that holds anything, or "" at the end of the file
  task automatic next_line(output string line);
    string text, key;
    line = "";
    while ($fgets(text, file)) begin
      line_number++;
      if ($sscanf(text, "%s", key) == 1) begin
        line = text;
        return;
      end
    end
  endtask

  task automatic read_value(input string name, output real value);
    string line, key, text, extra;
    next_line(line);
    if (line == "")
      fail($sformatf("%s ends before %s", path, name));
    if ($sscanf(line, "%s %s %s", key, text, extra) != 2)
      fail($sformatf("%s line %0d is not one key and one value", path, line_number));
    if (key != name)
      fail($sformatf("%s line %0d holds %s where %s is due", path, line_number, key, name));
    if (!is_number(text))
      fail($sformatf("%s line %0d: %s value '%s' is not a number", path, line_number, name, text));
    void'($sscanf(text, "%f", value));
    if (!is_finite(value))
      fail($sformatf("%s line %0d: %s value '%s' is not finite", path, line_number, name, text));
  endtask

  task automatic require(input bit condition, input string reason);
    if (!condition)
      fail(reason);
  endtask

  task automatic show(input string name, input real value);
    if (!is_finite(value))
      fail($sformatf("%s is not finite", name));
    $display("%s = %.10g", name, value);
  endtask

  // ---------------------------------------------------------------- run
  initial begin
    string line;
    real centre [0:15];
    real gap;

    // parameters
    if (!$value$plusargs("parameters=%s", path))
      fail("no +parameters=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      fail($sformatf("cannot open %s", path));
    line_number = 0;

    read_value("fs_hz",       fs_hz);
    read_value("offset_hz",   offset_hz);
    read_value("temp_k",      temp_k);
    read_value("source_ohm",  source_ohm);
    read_value("balun_lp_h",  balun_lp_h);
    read_value("balun_lh_h",  balun_lh_h);
    read_value("balun_k",     balun_k);
    read_value("balun_q",     balun_q);
    read_value("balun_qf_hz", balun_qf_hz);
    read_value("balun_cw_f",  balun_cw_f);
    read_value("rf_node_f",   rf_node_f);
    for (int p = 0; p < 8; p++)
      for (int side = 0; side < 2; side++) begin
        read_value($sformatf("x_p%0d_%s", p, SIDE[side]),       x[2 * p + side]);
        read_value($sformatf("tau_p%0d_%s_s", p, SIDE[side]),   tau_s[2 * p + side]);
        read_value($sformatf("rsw_p%0d_%s_ohm", p, SIDE[side]), rsw_ohm[2 * p + side]);
      end
    for (int n = 0; n < 8; n++) begin
      read_value($sformatf("y_n%0d_re", n), y_re[n]);
      read_value($sformatf("y_n%0d_im", n), y_im[n]);
    end
    for (int k = 0; k < 4; k++) begin
      read_value($sformatf("h_k%0d_i_re", k), h_i_re[k]);
      read_value($sformatf("h_k%0d_i_im", k), h_i_im[k]);
      read_value($sformatf("h_k%0d_q_re", k), h_q_re[k]);
      read_value($sformatf("h_k%0d_q_im", k), h_q_im[k]);
    end
    for (int k = 0; k < 4; k++) begin
      read_value($sformatf("nbb_v_k%0d", k),  nbb_v[k]);
      read_value($sformatf("nbb_i_k%0d", k),  nbb_i[k]);
      read_value($sformatf("nbb_vi_k%0d", k), nbb_vi[k]);
    end
    read_value("ngm_i",   ngm_i);
    read_value("ngm_q",   ngm_q);
    read_value("ip3_d_v", ip3_d_v);
    next_line(line);
    if (line != "")
      fail($sformatf("%s line %0d follows ip3_d_v", path, line_number));
    $fclose(file);

    // ranges
    require(fs_hz > 0.0, "fs_hz must be positive");
    require(offset_hz > -fs_hz / 2.0 && offset_hz < fs_hz / 2.0, "offset_hz must lie within fs/2");
    require(temp_k > 0.0, "temp_k must be positive");
    require(source_ohm > 0.0, "source_ohm must be positive");
    require(balun_lp_h > 0.0 && balun_lh_h > 0.0, "balun inductances must be positive");
    require(balun_k > 0.0 && balun_k < 1.0, "balun_k must lie in (0, 1)");
    require(balun_q > 0.0 && balun_qf_hz > 0.0, "balun_q and balun_qf_hz must be positive");
    require(balun_cw_f >= 0.0, "balun_cw_f must not be negative");
    require(rf_node_f + 2.0 * balun_cw_f > 0.0, "the RF nodes must carry some capacitance");
    for (int s = 0; s < 16; s++) begin
      require(x[s] > 0.0 && x[s] < 1.0, $sformatf("x_p%0d_%s must lie in (0, 1)", s / 2, SIDE[s % 2]));
      require(rsw_ohm[s] > 0.0, $sformatf("rsw_p%0d_%s_ohm must be positive", s / 2, SIDE[s % 2]));
    end
    // A correlation beyond one would make some termination's noise negative.
    // The margin covers the rounding of a correlation of exactly one.
    for (int k = 0; k < 4; k++) begin
      require(nbb_v[k] >= 0.0 && nbb_i[k] >= 0.0,
              $sformatf("nbb_v_k%0d and nbb_i_k%0d must not be negative", k, k));
      require(nbb_vi[k] * nbb_vi[k] <= nbb_v[k] * nbb_i[k] * (1.0 + 1e-9),
              $sformatf("nbb_vi_k%0d exceeds the correlation of one", k));
    end
    require(ngm_i >= 0.0 && ngm_q >= 0.0, "ngm_i and ngm_q must not be negative");
    require(ip3_d_v >= 0.0, "ip3_d_v must not be negative");

    // Windows of one side overlapping, or out of phase order, break the window average
    for (int s = 0; s < 16; s++)
      centre[s] = (s / 2) / 8.0 + tau_s[s] * fs_hz;
    for (int side = 0; side < 2; side++)
      for (int p = 0; p < 8; p++) begin
        gap = centre[2 * ((p + 1) % 8) + side] + (p == 7 ? 1.0 : 0.0) - centre[2 * p + side]
            - (x[2 * p + side] + x[2 * ((p + 1) % 8) + side]) / 2.0;
        require(gap >= 0.0, $sformatf("windows of phases %0d and %0d on RF %s overlap",
                                      p, (p + 1) % 8, SIDE[side]));
      end

    // the balun settles at once; the mixer solves on evaluate
    #1 evaluate = 1;
    #1;

    // figures
    show("s11_db",             s11_db);
    show("reflection_re",      reflection_re);
    show("reflection_im",      reflection_im);
    show("zin_side_re",        zin_side_re);
    show("zin_side_im",        zin_side_im);
    show("zport_re",           zport_re);
    show("zport_im",           zport_im);
    show("gain_i_db",          gain_i_db);
    show("gain_q_db",          gain_q_db);
    show("image_rejection_db", image_rejection_db);
    show("fs_rejection_db",    fs_rejection_db);
    show("h5_rel_db",          h5_rel_db);
    show("nf_db",              nf_db);
    if (ip3_d_v > 0.0)
      show("iip3_dbm",         iip3_dbm);
    show("emf_side_re",        emf_side_re);
    show("emf_side_im",        emf_side_im);
    show("zth_side_re",        zth_side_re);
    show("zth_side_im",        zth_side_im);

    // noise contributions
    $display("# noise at I (V^2/Hz): source %.4e switches %.4e bblna %.4e gm %.4e reference %.4e",
             noise_i[0], noise_i[1], noise_i[2], noise_i[3], noise_i[4]);
    $display("# noise at Q (V^2/Hz): source %.4e switches %.4e bblna %.4e gm %.4e reference %.4e",
             noise_q[0], noise_q[1], noise_q[2], noise_q[3], noise_q[4]);
    $finish;
  end

endmodule
