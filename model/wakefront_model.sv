// ============================================================================
// wakefront_model.sv -- real-number model of the wakefront front end
// ============================================================================
// The mixer follows the charge balance, harmonic recombination and LTV noise
// analysis of R. V. Rena, "Digitally Intensive Sub-Sampling Mixer-First RF
// Front-End Architectures", Chapter 3, Sections 3.2.2 to 3.2.4, extended to
// per-switch windows, skews and on-resistances, to a lumped balun, and to
// the capacitance of the switched RF nodes, which holds charge through the
// gaps between the windows.

// ============================================================================
// Complex arithmetic
// ============================================================================
package wakefront_complex;

  localparam real PI = 3.14159265358979323846;

  // Icarus has no unpacked structs, so a complex value is a class object
  class complex_number;
    real re;
    real im;

    function new(real re = 0.0, real im = 0.0);
      this.re = re;
      this.im = im;
    endfunction
  endclass

  function automatic complex_number cmplx(real re, real im = 0.0);
    cmplx = new(re, im);
  endfunction

  function automatic complex_number add(complex_number a, complex_number b);
    return cmplx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_number sub(complex_number a, complex_number b);
    return cmplx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_number mul(complex_number a, complex_number b);
    return cmplx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_number div(complex_number a, complex_number b);
    real denominator;
    denominator = b.re * b.re + b.im * b.im;
    return cmplx((a.re * b.re + a.im * b.im) / denominator,
                 (a.im * b.re - a.re * b.im) / denominator);
  endfunction

  function automatic complex_number scale(complex_number a, real factor);
    return cmplx(a.re * factor, a.im * factor);
  endfunction

  function automatic complex_number parallel(complex_number a, complex_number b);
    return div(mul(a, b), add(a, b));
  endfunction

  function automatic complex_number expj(real phase);
    return cmplx($cos(phase), $sin(phase));
  endfunction

  function automatic real squared(complex_number a);
    return a.re * a.re + a.im * a.im;
  endfunction

  function automatic real magnitude(complex_number a);
    return $sqrt(squared(a));
  endfunction

  // sin(n pi x)/(n pi x)
  function automatic real sinc(int n, real x);
    real angle;
    angle = n * PI * x;
    return $sin(angle) / angle;
  endfunction

endpackage


// ============================================================================
// Balun two-port
// ============================================================================
// Lumped coupled coils with a frequency-independent series resistance each,
// set by the Q at balun_qf_hz. The load is balanced, so the centre tap carries
// no current and the two secondary halves act as one coil. The winding
// capacitance is not part of this two-port: it sits on the RF nodes with the
// mixer's own capacitance, where the switches see it.
module wakefront_balun #(
  parameter int HARMONICS = 16
) (
  input  real fs_hz,
  input  real offset_hz,
  input  real source_ohm,
  input  real balun_lp_h,
  input  real balun_lh_h,
  input  real balun_k,
  input  real balun_q,
  input  real balun_qf_hz,
  input  real load_re,
  input  real load_im,
  output real emf_re [0:HARMONICS-1],
  output real emf_im [0:HARMONICS-1],
  output real zth_re [0:HARMONICS-1],
  output real zth_im [0:HARMONICS-1],
  output real port_re,
  output real port_im
);
  import wakefront_complex::*;

  real rp, rh, mutual;

  // coil resistance and mutual inductance
  always @* begin
    rp     = 2.0 * PI * balun_qf_hz * balun_lp_h / balun_q;
    rh     = 2.0 * PI * balun_qf_hz * balun_lh_h / balun_q;
    mutual = 2.0 * balun_k * $sqrt(balun_lp_h * balun_lh_h);
  end

  // side Thevenin source per volt of antenna EMF
  always @* begin : thevenin
    complex_number zp, zs, loop, ed, zd;
    real omega, wm;
    for (int h = 0; h < HARMONICS; h++) begin
      omega = 2.0 * PI * ((2 * h + 1) * fs_hz + offset_hz);
      wm    = omega * mutual;
      zp    = cmplx(rp, omega * balun_lp_h);
      zs    = cmplx(2.0 * rh, omega * 2.0 * balun_lh_h * (1.0 + balun_k));
      loop  = add(cmplx(source_ohm), zp);
      ed    = div(cmplx(0.0, wm), loop);
      zd    = add(zs, div(cmplx(wm * wm), loop));
      emf_re[h] = ed.re / 2.0;
      emf_im[h] = ed.im / 2.0;
      zth_re[h] = zd.re / 2.0;
      zth_im[h] = zd.im / 2.0;
    end
  end

  // port impedance at 3fs + D for a load per side at the secondary terminals
  always @* begin : port
    complex_number zp, zs, zport;
    real omega, wm;
    omega = 2.0 * PI * (3.0 * fs_hz + offset_hz);
    wm    = omega * mutual;
    zp    = cmplx(rp, omega * balun_lp_h);
    zs    = cmplx(2.0 * rh, omega * 2.0 * balun_lh_h * (1.0 + balun_k));
    zport = add(zp, div(cmplx(wm * wm), add(zs, scale(cmplx(load_re, load_im), 2.0))));
    port_re = zport.re;
    port_im = zport.im;
  end

endmodule

// ============================================================================
// Mixer: switched RF node and baseband node solve
// ============================================================================
// Each RF side is a Thevenin source (EMF a, R + jwL at the harmonic) into the
// RF node, whose capacitance C holds the winding capacitance and the core's
// own. The switch of phase p joins the RF node to its baseband node for the
// window x Ts centred at p Ts/8 + tau. The RF+ switch of phase p feeds node
// p and the RF- switch feeds node (p + 4) % 8, so node m is charged once
// from each side. Over one period the state (source current, RF node
// voltage) follows
//     L di/dt = e - R i - u,   C du/dt = i - (u - v)/rsw within a window,
// segment by segment in closed form, with the baseband node voltages v held
// for the period and drained by their admittance Y. The charge balance of
// the eight nodes then gives v. Section 3.2.2 of the thesis is the limit of
// small L and C.
//
// At 3fs the mixer's own conductance matrix G (charge per period into node
// m per volt on node p, times fs) and (G - Y)^-1 are given out as well, for
// the noise of the baseband amplifiers.
module wakefront_mixer #(
  parameter int HARMONICS = 16
) (
  input  bit  evaluate,
  input  real fs_hz,
  input  real offset_hz,
  input  real node_f,
  input  real emf_re [0:HARMONICS-1],
  input  real emf_im [0:HARMONICS-1],
  input  real zth_re [0:HARMONICS-1],
  input  real zth_im [0:HARMONICS-1],
  input  real x [0:15],
  input  real tau_s [0:15],
  input  real rsw_ohm [0:15],
  input  real y_re [0:7],
  input  real y_im [0:7],
  output real d_re [0:4*HARMONICS-1],
  output real d_im [0:4*HARMONICS-1],
  output real zin_re,
  output real zin_im,
  output real switch_re [0:63],
  output real switch_im [0:63],
  output real conductance [0:63],
  output real inverse_re [0:63],
  output real inverse_im [0:63]
);
  import wakefront_complex::*;

  // ---------------------------------------------------------------- scratch
  // one side over one period: eight windows, each followed by its gap
  real seg_start [0:15];
  real seg_length [0:15];
  real seg_rsw [0:15];
  int  seg_node [0:15];

  // per segment k: A and exp(A T) as a11 a12 a21 a22 at 4k, forced parts at 2k
  real a_mat [0:63];
  real phi [0:63];
  real p_re [0:31];
  real p_im [0:31];
  real s_re [0:31];
  real s_im [0:31];

  // node voltages that drive a side, and its response
  real drive_re [0:7];
  real drive_im [0:7];
  real charge_re [0:7];
  real charge_im [0:7];
  real current_re, current_im;

  // node system: columns 0..7 per node voltage, 8 the EMF, 9..24 one per
  // switch, 25..32 one per current drawn from a node
  localparam int COLUMNS = 33;
  real sys_re [0:8*COLUMNS-1];
  real sys_im [0:8*COLUMNS-1];

  // results of the 2x2 helpers
  real e11, e12, e21, e22;
  real x1_re, x1_im, x2_re, x2_im;

  // ---------------------------------------------------------------- 2x2 helpers
  // exp(A T) from the eigenvalues of A, written so that a stiff pair keeps its precision
  task automatic expm2(input real a11, input real a12, input real a21, input real a22,
                       input real t);
    real half, det, disc, root, fast, slow, c0, c1, decay;
    half = (a11 + a22) / 2.0;
    det  = a11 * a22 - a12 * a21;
    disc = half * half - det;
    if (disc > 0.0) begin
      root = $sqrt(disc);
      fast = half - root;
      slow = det / fast;
      c1 = ($exp(fast * t) - $exp(slow * t)) / (fast - slow);
      c0 = (fast * $exp(slow * t) - slow * $exp(fast * t)) / (fast - slow);
    end else begin
      root  = $sqrt(-disc);
      decay = $exp(half * t);
      c1 = root * t < 1e-9 ? t * decay : decay * $sin(root * t) / root;
      c0 = decay * $cos(root * t) - half * c1;
    end
    e11 = c0 + c1 * a11;
    e12 = c1 * a12;
    e21 = c1 * a21;
    e22 = c0 + c1 * a22;
  endtask

  // (x1, x2) = M^-1 (b1, b2) for complex M and b
  task automatic solve2(input real m11r, input real m11i, input real m12r, input real m12i,
                        input real m21r, input real m21i, input real m22r, input real m22i,
                        input real b1r, input real b1i, input real b2r, input real b2i);
    real dr, di, n1r, n1i, n2r, n2i, mag;
    dr  = m11r * m22r - m11i * m22i - (m12r * m21r - m12i * m21i);
    di  = m11r * m22i + m11i * m22r - (m12r * m21i + m12i * m21r);
    n1r = m22r * b1r - m22i * b1i - (m12r * b2r - m12i * b2i);
    n1i = m22r * b1i + m22i * b1r - (m12r * b2i + m12i * b2r);
    n2r = m11r * b2r - m11i * b2i - (m21r * b1r - m21i * b1i);
    n2i = m11r * b2i + m11i * b2r - (m21r * b1i + m21i * b1r);
    mag = dr * dr + di * di;
    x1_re = (n1r * dr + n1i * di) / mag;
    x1_im = (n1i * dr - n1r * di) / mag;
    x2_re = (n2r * dr + n2i * di) / mag;
    x2_im = (n2i * dr - n2r * di) / mag;
  endtask

  // ---------------------------------------------------------------- segments of one side
  task automatic build_segments(input int side, input real r_ohm, input real l_h, input real c_f);
    real period, centre, width, next_start, first_start;
    int s, following;
    period = 1.0 / fs_hz;
    first_start = period / 16.0 + tau_s[side] - x[side] * period / 2.0;
    for (int p = 0; p < 8; p++) begin
      s = 2 * p + side;
      following = 2 * ((p + 1) % 8) + side;
      centre = p * period / 8.0 + period / 16.0 + tau_s[s];
      width = x[s] * period;
      next_start = (p + 1) * period / 8.0 + period / 16.0 + tau_s[following]
                 - x[following] * period / 2.0;
      if (p == 7)
        next_start = first_start + period;
      seg_start[2 * p]      = centre - width / 2.0;
      seg_length[2 * p]     = width;
      seg_rsw[2 * p]        = rsw_ohm[s];
      seg_node[2 * p]       = side == 0 ? p : (p + 4) % 8;
      seg_start[2 * p + 1]  = centre + width / 2.0;
      seg_length[2 * p + 1] = next_start - (centre + width / 2.0);
      seg_rsw[2 * p + 1]    = 0.0;
      seg_node[2 * p + 1]   = -1;
    end
    for (int k = 0; k < 16; k++) begin
      a_mat[4 * k]     = -r_ohm / l_h;
      a_mat[4 * k + 1] = -1.0 / l_h;
      a_mat[4 * k + 2] = 1.0 / c_f;
      a_mat[4 * k + 3] = seg_node[k] >= 0 ? -1.0 / (c_f * seg_rsw[k]) : 0.0;
      expm2(a_mat[4 * k], a_mat[4 * k + 1], a_mat[4 * k + 2], a_mat[4 * k + 3], seg_length[k]);
      phi[4 * k] = e11;
      phi[4 * k + 1] = e12;
      phi[4 * k + 2] = e21;
      phi[4 * k + 3] = e22;
    end
  endtask

  // ---------------------------------------------------------------- one side over one period
  // Source EMF e per unit at harmonic n and the nodes held at drive_re/im.
  // Within segment k the state is x(t) = Phi (x0 - P e0 + S) + P e^jwt - S,
  // with P = (jw - A)^-1 (e/L, 0) and S = A^-1 (0, v/(C rsw)).
  task automatic side_period(input int n, input real l_h, input real c_f,
                             input real er, input real ei);
    real omega, t0, t1, length, det, gain, inv11, inv12, inv21, inv22;
    real e0r, e0i, e1r, e1i, cr, ci, wr, wi, ur, ui, hr, qr, qi;
    real t11, t12, t21, t22, n11, n12, n21, n22;
    real fr [0:1];
    real fi [0:1];
    real xr [0:1];
    real xi [0:1];
    real yr [0:1];
    real yi [0:1];
    real gr [0:1];
    real gi [0:1];

    omega = 2.0 * PI * n * fs_hz;

    // forced parts of every segment
    for (int k = 0; k < 16; k++) begin
      x1_re = 0.0;  x1_im = 0.0;  x2_re = 0.0;  x2_im = 0.0;
      if (er != 0.0 || ei != 0.0)
        solve2(-a_mat[4 * k], omega, -a_mat[4 * k + 1], 0.0,
               -a_mat[4 * k + 2], 0.0, -a_mat[4 * k + 3], omega,
               er / l_h, ei / l_h, 0.0, 0.0);
      p_re[2 * k] = x1_re;
      p_im[2 * k] = x1_im;
      p_re[2 * k + 1] = x2_re;
      p_im[2 * k + 1] = x2_im;
      s_re[2 * k] = 0.0;
      s_im[2 * k] = 0.0;
      s_re[2 * k + 1] = 0.0;
      s_im[2 * k + 1] = 0.0;
      if (seg_node[k] >= 0) begin
        det = a_mat[4 * k] * a_mat[4 * k + 3] - a_mat[4 * k + 1] * a_mat[4 * k + 2];
        gain = 1.0 / (c_f * seg_rsw[k] * det);
        // A^-1 (0, 1) = (-a12, a11)/det
        s_re[2 * k]     = -a_mat[4 * k + 1] * gain * drive_re[seg_node[k]];
        s_im[2 * k]     = -a_mat[4 * k + 1] * gain * drive_im[seg_node[k]];
        s_re[2 * k + 1] = a_mat[4 * k] * gain * drive_re[seg_node[k]];
        s_im[2 * k + 1] = a_mat[4 * k] * gain * drive_im[seg_node[k]];
      end
    end

    // chain x(end) = Phi_total x0 + f over the period
    t11 = 1.0;  t12 = 0.0;  t21 = 0.0;  t22 = 1.0;
    fr[0] = 0.0;  fr[1] = 0.0;  fi[0] = 0.0;  fi[1] = 0.0;
    for (int k = 0; k < 16; k++) begin
      t0 = seg_start[k];
      t1 = t0 + seg_length[k];
      e0r = $cos(omega * t0);  e0i = $sin(omega * t0);
      e1r = $cos(omega * t1);  e1i = $sin(omega * t1);
      for (int col = 0; col < 2; col++) begin
        gr[col] = fr[col] + s_re[2 * k + col] - (p_re[2 * k + col] * e0r - p_im[2 * k + col] * e0i);
        gi[col] = fi[col] + s_im[2 * k + col] - (p_re[2 * k + col] * e0i + p_im[2 * k + col] * e0r);
      end
      for (int row = 0; row < 2; row++) begin
        fr[row] = phi[4 * k + 2 * row] * gr[0] + phi[4 * k + 2 * row + 1] * gr[1]
                + p_re[2 * k + row] * e1r - p_im[2 * k + row] * e1i - s_re[2 * k + row];
        fi[row] = phi[4 * k + 2 * row] * gi[0] + phi[4 * k + 2 * row + 1] * gi[1]
                + p_re[2 * k + row] * e1i + p_im[2 * k + row] * e1r - s_im[2 * k + row];
      end
      n11 = phi[4 * k] * t11 + phi[4 * k + 1] * t21;
      n12 = phi[4 * k] * t12 + phi[4 * k + 1] * t22;
      n21 = phi[4 * k + 2] * t11 + phi[4 * k + 3] * t21;
      n22 = phi[4 * k + 2] * t12 + phi[4 * k + 3] * t22;
      t11 = n11;  t12 = n12;  t21 = n21;  t22 = n22;
    end

    // periodic start: (I - Phi_total) x0 = f
    solve2(1.0 - t11, 0.0, -t12, 0.0, -t21, 0.0, 1.0 - t22, 0.0, fr[0], fi[0], fr[1], fi[1]);
    xr[0] = x1_re;  xi[0] = x1_im;  xr[1] = x2_re;  xi[1] = x2_im;

    // charges and source current, segment by segment
    for (int m = 0; m < 8; m++) begin
      charge_re[m] = 0.0;
      charge_im[m] = 0.0;
    end
    current_re = 0.0;
    current_im = 0.0;
    for (int k = 0; k < 16; k++) begin
      t0 = seg_start[k];
      length = seg_length[k];
      t1 = t0 + length;
      e0r = $cos(omega * t0);  e0i = $sin(omega * t0);
      e1r = $cos(omega * t1);  e1i = $sin(omega * t1);
      det = a_mat[4 * k] * a_mat[4 * k + 3] - a_mat[4 * k + 1] * a_mat[4 * k + 2];
      inv11 = a_mat[4 * k + 3] / det;
      inv12 = -a_mat[4 * k + 1] / det;
      inv21 = -a_mat[4 * k + 2] / det;
      inv22 = a_mat[4 * k] / det;

      // y = x0 - P e0 + S
      for (int row = 0; row < 2; row++) begin
        yr[row] = xr[row] - (p_re[2 * k + row] * e0r - p_im[2 * k + row] * e0i) + s_re[2 * k + row];
        yi[row] = xi[row] - (p_re[2 * k + row] * e0i + p_im[2 * k + row] * e0r) + s_im[2 * k + row];
      end

      // window charge: the RF node voltage integrates to
      // A^-1 (Phi - I) y + P (e1 - e0)/(jw) - T S
      if (seg_node[k] >= 0) begin
        ur = 0.0;
        ui = 0.0;
        for (int col = 0; col < 2; col++) begin
          hr = inv21 * (phi[4 * k + col] - (col == 0 ? 1.0 : 0.0))
             + inv22 * (phi[4 * k + 2 + col] - (col == 1 ? 1.0 : 0.0));
          ur += hr * yr[col];
          ui += hr * yi[col];
        end
        wr = (e1i - e0i) / omega;
        wi = -(e1r - e0r) / omega;
        ur += p_re[2 * k + 1] * wr - p_im[2 * k + 1] * wi - length * s_re[2 * k + 1];
        ui += p_re[2 * k + 1] * wi + p_im[2 * k + 1] * wr - length * s_im[2 * k + 1];
        charge_re[seg_node[k]] += (ur - length * drive_re[seg_node[k]]) / seg_rsw[k];
        charge_im[seg_node[k]] += (ui - length * drive_im[seg_node[k]]) / seg_rsw[k];
      end

      // source current at the harmonic, (1/Ts) times the integral of i e^-jwt:
      // e0* (A - jw)^-1 (Phi e^-jwT - 1) y + P T + S (e1* - e0*)/(jw)
      cr = $cos(omega * length);
      ci = -$sin(omega * length);
      for (int row = 0; row < 2; row++) begin
        gr[row] = phi[4 * k + 2 * row] * (cr * yr[0] - ci * yi[0])
                + phi[4 * k + 2 * row + 1] * (cr * yr[1] - ci * yi[1]) - yr[row];
        gi[row] = phi[4 * k + 2 * row] * (cr * yi[0] + ci * yr[0])
                + phi[4 * k + 2 * row + 1] * (cr * yi[1] + ci * yr[1]) - yi[row];
      end
      solve2(a_mat[4 * k], -omega, a_mat[4 * k + 1], 0.0, a_mat[4 * k + 2], 0.0,
             a_mat[4 * k + 3], -omega, gr[0], gi[0], gr[1], gi[1]);
      qr = x1_re * e0r + x1_im * e0i + p_re[2 * k] * length;
      qi = x1_im * e0r - x1_re * e0i + p_im[2 * k] * length;
      wr = (e0i - e1i) / omega;
      wi = -(e1r - e0r) / omega;
      qr += s_re[2 * k] * wr - s_im[2 * k] * wi;
      qi += s_re[2 * k] * wi + s_im[2 * k] * wr;
      current_re += qr * fs_hz;
      current_im += qi * fs_hz;

      // state at the end of the segment
      for (int row = 0; row < 2; row++) begin
        ur = phi[4 * k + 2 * row] * yr[0] + phi[4 * k + 2 * row + 1] * yr[1];
        ui = phi[4 * k + 2 * row] * yi[0] + phi[4 * k + 2 * row + 1] * yi[1];
        gr[row] = ur + p_re[2 * k + row] * e1r - p_im[2 * k + row] * e1i - s_re[2 * k + row];
        gi[row] = ui + p_re[2 * k + row] * e1i + p_im[2 * k + row] * e1r - s_im[2 * k + row];
      end
      xr[0] = gr[0];  xr[1] = gr[1];  xi[0] = gi[0];  xi[1] = gi[1];
    end
  endtask

  // ---------------------------------------------------------------- 8x8 complex solve
  // Gauss-Jordan with partial pivoting on sys (8 rows of COLUMNS); columns
  // 8 onwards are right-hand sides and hold the solutions afterwards.
  task automatic solve8();
    int pivot;
    real best, size, fr, fi, dr, di, tr, ti;
    for (int col = 0; col < 8; col++) begin
      pivot = col;
      best = sys_re[COLUMNS * col + col] ** 2 + sys_im[COLUMNS * col + col] ** 2;
      for (int row = col + 1; row < 8; row++) begin
        size = sys_re[COLUMNS * row + col] ** 2 + sys_im[COLUMNS * row + col] ** 2;
        if (size > best) begin
          best = size;
          pivot = row;
        end
      end
      if (pivot != col)
        for (int k = 0; k < COLUMNS; k++) begin
          tr = sys_re[COLUMNS * col + k];  sys_re[COLUMNS * col + k] = sys_re[COLUMNS * pivot + k];  sys_re[COLUMNS * pivot + k] = tr;
          ti = sys_im[COLUMNS * col + k];  sys_im[COLUMNS * col + k] = sys_im[COLUMNS * pivot + k];  sys_im[COLUMNS * pivot + k] = ti;
        end
      dr = sys_re[COLUMNS * col + col];
      di = sys_im[COLUMNS * col + col];
      size = dr * dr + di * di;
      for (int row = 0; row < 8; row++) begin
        if (row == col)
          continue;
        fr = (sys_re[COLUMNS * row + col] * dr + sys_im[COLUMNS * row + col] * di) / size;
        fi = (sys_im[COLUMNS * row + col] * dr - sys_re[COLUMNS * row + col] * di) / size;
        for (int k = col; k < COLUMNS; k++) begin
          tr = sys_re[COLUMNS * row + k] - (fr * sys_re[COLUMNS * col + k] - fi * sys_im[COLUMNS * col + k]);
          ti = sys_im[COLUMNS * row + k] - (fr * sys_im[COLUMNS * col + k] + fi * sys_re[COLUMNS * col + k]);
          sys_re[COLUMNS * row + k] = tr;
          sys_im[COLUMNS * row + k] = ti;
        end
      end
    end
    for (int row = 0; row < 8; row++) begin
      dr = sys_re[COLUMNS * row + row];
      di = sys_im[COLUMNS * row + row];
      size = dr * dr + di * di;
      for (int k = 8; k < COLUMNS; k++) begin
        tr = (sys_re[COLUMNS * row + k] * dr + sys_im[COLUMNS * row + k] * di) / size;
        ti = (sys_im[COLUMNS * row + k] * dr - sys_re[COLUMNS * row + k] * di) / size;
        sys_re[COLUMNS * row + k] = tr;
        sys_im[COLUMNS * row + k] = ti;
      end
    end
  endtask

  // ---------------------------------------------------------------- every harmonic
  // The solve is long, so it runs once on evaluate rather than on every input change.
  always @(posedge evaluate) begin : harmonics
    real omega, l_h, er, ei, sr, si, lr, li, ar, ai;
    real current_emf_re [0:1];
    real current_emf_im [0:1];
    real current_node_re [0:15];
    real current_node_im [0:15];
    int column;

    for (int h = 0; h < HARMONICS; h++) begin
      omega = 2.0 * PI * ((2 * h + 1) * fs_hz + offset_hz);
      l_h   = zth_im[h] / omega;
      for (int k = 0; k < 8 * COLUMNS; k++) begin
        sys_re[k] = 0.0;
        sys_im[k] = 0.0;
      end

      for (int side = 0; side < 2; side++) begin
        build_segments(side, zth_re[h], l_h, node_f);

        // the side EMF alone; RF- carries -a
        for (int m = 0; m < 8; m++) begin
          drive_re[m] = 0.0;
          drive_im[m] = 0.0;
        end
        er = side == 0 ? emf_re[h] : -emf_re[h];
        ei = side == 0 ? emf_im[h] : -emf_im[h];
        side_period(2 * h + 1, l_h, node_f, er, ei);
        current_emf_re[side] = current_re;
        current_emf_im[side] = current_im;
        for (int m = 0; m < 8; m++) begin
          sys_re[COLUMNS * m + 8] -= charge_re[m] * fs_hz;
          sys_im[COLUMNS * m + 8] -= charge_im[m] * fs_hz;
        end

        // one node at a time at unit voltage; the same charges answer a
        // unit EMF in series with the switch of this side that feeds it
        for (int p = 0; p < 8; p++) begin
          for (int m = 0; m < 8; m++) begin
            drive_re[m] = m == p ? 1.0 : 0.0;
            drive_im[m] = 0.0;
          end
          side_period(2 * h + 1, l_h, node_f, 0.0, 0.0);
          current_node_re[8 * side + p] = current_re;
          current_node_im[8 * side + p] = current_im;
          column = 9 + 2 * (side == 0 ? p : (p + 4) % 8) + side;
          for (int m = 0; m < 8; m++) begin
            sys_re[COLUMNS * m + p] += charge_re[m] * fs_hz;
            sys_im[COLUMNS * m + p] += charge_im[m] * fs_hz;
            sys_re[COLUMNS * m + column] -= charge_re[m] * fs_hz;
            sys_im[COLUMNS * m + column] -= charge_im[m] * fs_hz;
          end
        end
      end

      // nodes drain through their admittance; the mixer's own part is kept at 3fs
      for (int m = 0; m < 8; m++) begin
        if (h == 1)
          for (int p = 0; p < 8; p++)
            conductance[8 * m + p] = sys_re[COLUMNS * m + p];
        sys_re[COLUMNS * m + m] -= y_re[m];
        sys_im[COLUMNS * m + m] -= y_im[m];
        sys_re[COLUMNS * m + 25 + m] = 1.0;
      end
      solve8();

      for (int k = 0; k < 4; k++) begin
        d_re[4 * h + k] = sys_re[COLUMNS * k + 8] - sys_re[COLUMNS * (k + 4) + 8];
        d_im[4 * h + k] = sys_im[COLUMNS * k + 8] - sys_im[COLUMNS * (k + 4) + 8];
      end

      // at 3fs: the load at the secondary terminals and each switch's transfer
      if (h == 1) begin
        lr = 0.0;
        li = 0.0;
        for (int side = 0; side < 2; side++) begin
          sr = current_emf_re[side];
          si = current_emf_im[side];
          for (int p = 0; p < 8; p++) begin
            sr += current_node_re[8 * side + p] * sys_re[COLUMNS * p + 8]
                - current_node_im[8 * side + p] * sys_im[COLUMNS * p + 8];
            si += current_node_re[8 * side + p] * sys_im[COLUMNS * p + 8]
                + current_node_im[8 * side + p] * sys_re[COLUMNS * p + 8];
          end
          ar = side == 0 ? emf_re[h] : -emf_re[h];
          ai = side == 0 ? emf_im[h] : -emf_im[h];
          lr += ((ar * sr + ai * si) / (sr * sr + si * si) - zth_re[h]) / 2.0;
          li += ((ai * sr - ar * si) / (sr * sr + si * si) - zth_im[h]) / 2.0;
        end
        zin_re = lr;
        zin_im = li;
        for (int s = 0; s < 16; s++)
          for (int k = 0; k < 4; k++) begin
            switch_re[4 * s + k] = sys_re[COLUMNS * k + 9 + s] - sys_re[COLUMNS * (k + 4) + 9 + s];
            switch_im[4 * s + k] = sys_im[COLUMNS * k + 9 + s] - sys_im[COLUMNS * (k + 4) + 9 + s];
          end
        for (int m = 0; m < 8; m++)
          for (int p = 0; p < 8; p++) begin
            inverse_re[8 * m + p] = sys_re[COLUMNS * m + 25 + p];
            inverse_im[8 * m + p] = sys_im[COLUMNS * m + 25 + p];
          end
      end
    end
  end

endmodule

// ============================================================================
// Recombination
// ============================================================================
// I(n) = sum h_k,i D_k(n) and Q(n) = sum h_k,q D_k(n), where h_k holds the
// BBLNA gain, the gm-cell weight and the load at +D.
module wakefront_recombination #(
  parameter int HARMONICS = 16
) (
  input  real d_re [0:4*HARMONICS-1],
  input  real d_im [0:4*HARMONICS-1],
  input  real h_re [0:3],
  input  real h_im [0:3],
  output real out_re [0:HARMONICS-1],
  output real out_im [0:HARMONICS-1]
);
  import wakefront_complex::*;

  always @* begin : sum
    complex_number total;
    for (int h = 0; h < HARMONICS; h++) begin
      total = cmplx(0.0);
      for (int k = 0; k < 4; k++)
        total = add(total, mul(cmplx(h_re[k], h_im[k]), cmplx(d_re[4 * h + k], d_im[4 * h + k])));
      out_re[h] = total.re;
      out_im[h] = total.im;
    end
  end

endmodule

// ============================================================================
// Noise figure of one output
// ============================================================================
// The noise figure is an estimate built from .noise runs of the blocks,
// because ngspice has no periodic noise analysis and its devices are silent
// in transient. Every odd harmonic up to NMAX folds both its sidebands, and
// the lower sideband is taken to have the magnitude of the upper one. A
// switch is a white EMF of 4kT rsw in series while it conducts, whose window
// average has a density of 4kT rsw/x.
//
// Each BBLNA half holds a noise voltage e in series with its input and a
// current i drawn from its node, with densities v and i and the real part
// vi of <e i*>, alike for both nodes of a path. The node voltages solve
// (G - Y) v = Y e + i, so the amplifier sees u = v + e = (G - Y)^-1 (G e + i),
// and the mixer carries each node's noise into the others through G. The
// imaginary part of <e i*> is taken as zero; G is real, so it would enter
// only through the phase of Y.
module wakefront_noise #(
  parameter int HARMONICS = 16
) (
  input  real temp_k,
  input  real source_ohm,
  input  real emf_re [0:HARMONICS-1],
  input  real emf_im [0:HARMONICS-1],
  input  real zth_re [0:HARMONICS-1],
  input  real out_re [0:HARMONICS-1],
  input  real out_im [0:HARMONICS-1],
  input  real switch_re [0:63],
  input  real switch_im [0:63],
  input  real conductance [0:63],
  input  real inverse_re [0:63],
  input  real inverse_im [0:63],
  input  real x [0:15],
  input  real rsw_ohm [0:15],
  input  real h_re [0:3],
  input  real h_im [0:3],
  input  real nbb_v [0:3],
  input  real nbb_i [0:3],
  input  real nbb_vi [0:3],
  input  real ngm,
  output real source,
  output real switches,
  output real bblna,
  output real gm,
  output real reference,
  output real factor
);
  import wakefront_complex::*;

  localparam real KB = 1.380649e-23;

  always @* begin : contributions
    complex_number total, weight, drawn, series;
    complex_number along [0:7];
    source = 0.0;
    for (int h = 0; h < HARMONICS; h++)
      source += 2.0 * squared(div(cmplx(out_re[h], out_im[h]), cmplx(emf_re[h], emf_im[h])))
              * 2.0 * KB * temp_k * zth_re[h];
    reference = 2.0 * squared(cmplx(out_re[1], out_im[1])) * 4.0 * KB * temp_k * source_ohm;

    switches = 0.0;
    for (int s = 0; s < 16; s++) begin
      total = cmplx(0.0);
      for (int k = 0; k < 4; k++)
        total = add(total, mul(cmplx(h_re[k], h_im[k]),
                               cmplx(switch_re[4 * s + k], switch_im[4 * s + k])));
      switches += squared(total) * 4.0 * KB * temp_k * rsw_ohm[s] / x[s];
    end

    // output per unit current drawn from each node, then per unit series voltage
    for (int p = 0; p < 8; p++) begin
      along[p] = cmplx(0.0);
      for (int m = 0; m < 8; m++) begin
        weight = scale(cmplx(h_re[m % 4], h_im[m % 4]), m < 4 ? 1.0 : -1.0);
        along[p] = add(along[p], mul(weight, cmplx(inverse_re[8 * m + p], inverse_im[8 * m + p])));
      end
    end
    bblna = 0.0;
    for (int m = 0; m < 8; m++) begin
      drawn = along[m];
      series = cmplx(0.0);
      for (int p = 0; p < 8; p++)
        series = add(series, scale(along[p], conductance[8 * p + m]));
      bblna += squared(series) * nbb_v[m % 4] + squared(drawn) * nbb_i[m % 4]
             + 2.0 * (series.re * drawn.re + series.im * drawn.im) * nbb_vi[m % 4];
    end
    gm = ngm;

    factor = (source + switches + bblna + gm) / reference;
  end

endmodule

// ============================================================================
// Front end
// ============================================================================
module wakefront_model (
  input  bit  evaluate,
  input  real fs_hz,
  input  real offset_hz,
  input  real temp_k,
  input  real source_ohm,
  input  real balun_lp_h,
  input  real balun_lh_h,
  input  real balun_k,
  input  real balun_q,
  input  real balun_qf_hz,
  input  real balun_cw_f,
  input  real rf_node_f,
  input  real x [0:15],
  input  real tau_s [0:15],
  input  real rsw_ohm [0:15],
  input  real y_re [0:7],
  input  real y_im [0:7],
  input  real h_i_re [0:3],
  input  real h_i_im [0:3],
  input  real h_q_re [0:3],
  input  real h_q_im [0:3],
  input  real nbb_v [0:3],
  input  real nbb_i [0:3],
  input  real nbb_vi [0:3],
  input  real ngm_i,
  input  real ngm_q,
  input  real ip3_d_v,
  output real s11_db,
  output real reflection_re,
  output real reflection_im,
  output real zin_side_re,
  output real zin_side_im,
  output real zport_re,
  output real zport_im,
  output real gain_i_db,
  output real gain_q_db,
  output real image_rejection_db,
  output real fs_rejection_db,
  output real h5_rel_db,
  output real nf_db,
  output real iip3_dbm,
  output real emf_side_re,
  output real emf_side_im,
  output real zth_side_re,
  output real zth_side_im,
  output real noise_i [0:4],
  output real noise_q [0:4]
);
  import wakefront_complex::*;

  localparam int NMAX      = 31;
  localparam int HARMONICS = (NMAX + 1) / 2;

  // A null response is floored at 1e-30 of the wanted one, i.e. 600 dB
  localparam real FLOOR = 1e-30;

  real emf_re [0:HARMONICS-1];
  real emf_im [0:HARMONICS-1];
  real zth_re [0:HARMONICS-1];
  real zth_im [0:HARMONICS-1];
  real d_re [0:4*HARMONICS-1];
  real d_im [0:4*HARMONICS-1];
  real i_re [0:HARMONICS-1];
  real i_im [0:HARMONICS-1];
  real q_re [0:HARMONICS-1];
  real q_im [0:HARMONICS-1];
  real switch_re [0:63];
  real switch_im [0:63];
  real conductance [0:63];
  real inverse_re [0:63];
  real inverse_im [0:63];
  real factor_i, factor_q;

  // ---------------------------------------------------------------- blocks
  wakefront_balun #(.HARMONICS(HARMONICS)) balun (
    .fs_hz(fs_hz), .offset_hz(offset_hz), .source_ohm(source_ohm),
    .balun_lp_h(balun_lp_h), .balun_lh_h(balun_lh_h), .balun_k(balun_k),
    .balun_q(balun_q), .balun_qf_hz(balun_qf_hz),
    .load_re(zin_side_re), .load_im(zin_side_im),
    .emf_re(emf_re), .emf_im(emf_im), .zth_re(zth_re), .zth_im(zth_im),
    .port_re(zport_re), .port_im(zport_im)
  );

  // the winding capacitance across the secondary is twice its value on each side
  wakefront_mixer #(.HARMONICS(HARMONICS)) mixer (
    .evaluate(evaluate), .fs_hz(fs_hz), .offset_hz(offset_hz), .node_f(rf_node_f + 2.0 * balun_cw_f),
    .emf_re(emf_re), .emf_im(emf_im), .zth_re(zth_re), .zth_im(zth_im),
    .x(x), .tau_s(tau_s), .rsw_ohm(rsw_ohm), .y_re(y_re), .y_im(y_im),
    .d_re(d_re), .d_im(d_im), .zin_re(zin_side_re), .zin_im(zin_side_im),
    .switch_re(switch_re), .switch_im(switch_im), .conductance(conductance),
    .inverse_re(inverse_re), .inverse_im(inverse_im)
  );

  wakefront_recombination #(.HARMONICS(HARMONICS)) recombination_i (
    .d_re(d_re), .d_im(d_im), .h_re(h_i_re), .h_im(h_i_im), .out_re(i_re), .out_im(i_im)
  );

  wakefront_recombination #(.HARMONICS(HARMONICS)) recombination_q (
    .d_re(d_re), .d_im(d_im), .h_re(h_q_re), .h_im(h_q_im), .out_re(q_re), .out_im(q_im)
  );

  wakefront_noise #(.HARMONICS(HARMONICS)) noise_at_i (
    .temp_k(temp_k), .source_ohm(source_ohm),
    .emf_re(emf_re), .emf_im(emf_im), .zth_re(zth_re), .out_re(i_re), .out_im(i_im),
    .switch_re(switch_re), .switch_im(switch_im), .conductance(conductance),
    .inverse_re(inverse_re), .inverse_im(inverse_im), .x(x), .rsw_ohm(rsw_ohm),
    .h_re(h_i_re), .h_im(h_i_im), .nbb_v(nbb_v), .nbb_i(nbb_i), .nbb_vi(nbb_vi), .ngm(ngm_i),
    .source(noise_i[0]), .switches(noise_i[1]), .bblna(noise_i[2]), .gm(noise_i[3]),
    .reference(noise_i[4]), .factor(factor_i)
  );

  wakefront_noise #(.HARMONICS(HARMONICS)) noise_at_q (
    .temp_k(temp_k), .source_ohm(source_ohm),
    .emf_re(emf_re), .emf_im(emf_im), .zth_re(zth_re), .out_re(q_re), .out_im(q_im),
    .switch_re(switch_re), .switch_im(switch_im), .conductance(conductance),
    .inverse_re(inverse_re), .inverse_im(inverse_im), .x(x), .rsw_ohm(rsw_ohm),
    .h_re(h_q_re), .h_im(h_q_im), .nbb_v(nbb_v), .nbb_i(nbb_i), .nbb_vi(nbb_vi), .ngm(ngm_q),
    .source(noise_q[0]), .switches(noise_q[1]), .bblna(noise_q[2]), .gm(noise_q[3]),
    .reference(noise_q[4]), .factor(factor_q)
  );

  function automatic real rejection_db(complex_number wanted, complex_number other);
    real level;
    level = magnitude(other);
    if (level == 0.0)
      level = FLOOR * magnitude(wanted);
    return 20.0 * $log10(magnitude(wanted) / level);
  endfunction

  // ---------------------------------------------------------------- figures
  always @* begin : figures
    complex_number zport, reflection, vant, i1, q1, i3, q3, i5, q5, j;
    real emf;
    j = cmplx(0.0, 1.0);
    i1 = cmplx(i_re[0], i_im[0]);
    q1 = cmplx(q_re[0], q_im[0]);
    i3 = cmplx(i_re[1], i_im[1]);
    q3 = cmplx(q_re[1], q_im[1]);
    i5 = cmplx(i_re[2], i_im[2]);
    q5 = cmplx(q_re[2], q_im[2]);

    // port
    zport = cmplx(zport_re, zport_im);
    reflection = div(sub(zport, cmplx(source_ohm)), add(zport, cmplx(source_ohm)));
    reflection_re = reflection.re;
    reflection_im = reflection.im;
    s11_db = 20.0 * $log10(magnitude(reflection));
    vant = div(zport, add(zport, cmplx(source_ohm)));

    // conversion, referred to the port voltage
    gain_i_db = 20.0 * $log10(magnitude(i3) / magnitude(vant));
    gain_q_db = 20.0 * $log10(magnitude(q3) / magnitude(vant));

    // rejection, referred to the antenna EMF
    image_rejection_db = rejection_db(add(i3, mul(j, q3)), sub(i3, mul(j, q3)));
    fs_rejection_db = rejection_db(i3, i1);
    if (rejection_db(q3, q1) < fs_rejection_db)
      fs_rejection_db = rejection_db(q3, q1);
    h5_rel_db = -rejection_db(add(i3, mul(j, q3)), sub(i5, mul(j, q5)));

    nf_db = 10.0 * $log10(factor_i > factor_q ? factor_i : factor_q);

    // two-tone IP3 referred to the available power of the antenna source
    emf = ip3_d_v / magnitude(cmplx(d_re[4], d_im[4]));
    iip3_dbm = 10.0 * $log10(emf * emf / (8.0 * source_ohm) / 1e-3);

    emf_side_re = emf_re[1];
    emf_side_im = emf_im[1];
    zth_side_re = zth_re[1];
    zth_side_im = zth_im[1];
  end

endmodule
