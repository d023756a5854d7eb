#include <cctype>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

#include "deck.hpp"
#include "model.hpp"

namespace emcasc::chr {

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// An 11-point PWL from times (ngspice expressions or numbers) and levels, padded after the end.
std::string pwl(const std::string& source, std::vector<std::pair<std::string, std::string>> points) {
  int pad = 1;
  while (points.size() < 11) points.emplace_back("$&pad" + std::to_string(pad++), points.back().second);
  if (points.size() != 11) throw std::runtime_error("a PWL of more than 11 points");
  std::string text = "alter @" + source + "[pwl] = [";
  for (const auto& [time, level] : points) text += " " + time + " " + level;
  return text + " ]\n";
}

class FlopDeck {
 public:
  FlopDeck(const Plan& plan) : plan_(plan), card_(plan.card), vdd_(plan.corner.vdd) {
    rising_ = plan.clockEdge == Edge::Rise;
    low_ = rising_ ? "0" : number(vdd_);   // the clock before the measured edge
    high_ = rising_ ? number(vdd_) : "0";
    measuredEdge_ = rising_ ? "rise=1" : "fall=1";
    clock_ = "v(" + lower(card_.flop.clock) + ")";
    data_ = "v(" + lower(card_.flop.data) + ")";
    output_ = "v(" + lower(card_.flop.output) + ")";
    power_ = "i(v" + lower(card_.supplyOf("primary_power")) + ")";
    nwell_ = card_.supplyOf("nwell").empty() ? "" : "i(v" + lower(card_.supplyOf("nwell")) + ")";
  }

  std::string text(const std::string& header) {
    out_ << header << ".control\n";
    declare();
    leakage();
    tables();
    searches();
    out_ << "echo \"emchar end\"\n.endc\n.end\n";
    return out_.str();
  }

 private:
  const Plan& plan_;
  const CellCard& card_;
  double vdd_;
  bool rising_;
  std::string low_, high_, measuredEdge_, clock_, data_, output_, power_, nwell_;
  std::ostringstream out_;

  static std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
  }

  std::string clockSource() const { return "v" + lower(card_.flop.clock); }
  std::string dataSource() const { return "v" + lower(card_.flop.data); }

  // Every vector the loops change is made before the first analysis, so it lives in the const
  // plot and survives `destroy all`.
  void declare() {
    const auto& slews = card_.grid.slewNs;
    out_ << "compose ramps values";
    for (double slew : slews) out_ << " " << number(slew / slewShare * 1e-9);
    out_ << "\ncompose loads values";
    for (double load : card_.grid.loadPf) out_ << " " << number(load * 1e-12);
    out_ << "\ncompose holds values";
    for (double load : card_.grid.loadPf) out_ << " " << number(holdFor(load));
    out_ << "\ncompose cramps values";
    for (double slew : card_.flop.constraintSlewNs) out_ << " " << number(slew / slewShare * 1e-9);
    out_ << "\n";
    for (const char* name : {"i", "j", "rc", "rd", "hold", "load", "t_p1", "t_p1e", "t_du", "t_due",
                             "t_m1", "t_m1e", "t_n", "t_ne", "t_dw", "t_dwe", "t_m2", "t_m2e", "t_end", "stop",
                             "t_m1mid", "t_m2mid", "x1", "x1e", "x2", "x2e", "x3", "x3e", "quiet", "pad1", "pad2",
                             "pad3", "pad4", "pad5", "pad6", "pad7", "pad8", "pad9", "pad10", "ref1", "ref2", "tq1", "tq2", "p1", "p2", "a1", "a2", "lo1",
                             "hi1", "lo2", "hi2", "w1", "w2", "tries", "done", "bad", "last_s1", "last_s2",
                             "last_h1", "last_h2", "row_s1", "row_s2", "row_h1", "row_h2"})
      out_ << "let " << name << " = 0\n";
  }

  void pads() {
    for (int pad = 1; pad <= 10; ++pad) out_ << "let pad" << pad << " = t_end + " << pad << "e-09\n";
  }

  // Times of the transient from rc, rd, hold (after edges that move Q) and quiet, as flopTimes
  // gives them.
  void timeline() {
    out_ << "let t_p1 = " << number(rampStartNs * 1e-9) << "\n"
         << "let t_p1e = t_p1 + rc\n"
         << "let t_du = t_p1 + rc + hold\n"
         << "let t_due = t_du + rd\n"
         << "let t_m1 = t_du + rd + quiet\n"
         << "let t_m1e = t_m1 + rc\n"
         << "let t_m1mid = t_m1 + rc / 2\n"
         << "let t_n = t_m1 + rc + hold\n"
         << "let t_ne = t_n + rc\n"
         << "let t_dw = t_n + rc + quiet\n"
         << "let t_dwe = t_dw + rd\n"
         << "let t_m2 = t_dw + rd + quiet\n"
         << "let t_m2e = t_m2 + rc\n"
         << "let t_m2mid = t_m2 + rc / 2\n"
         << "let t_end = t_m2 + rc + hold\n"
         << "let stop = t_end + 1e-12\n";
    pads();
  }

  void clockCycle() {
    out_ << pwl(clockSource(), {{"0", high_},
                                {"$&t_p1", high_},
                                {"$&t_p1e", low_},
                                {"$&t_m1", low_},
                                {"$&t_m1e", high_},
                                {"$&t_n", high_},
                                {"$&t_ne", low_},
                                {"$&t_m2", low_},
                                {"$&t_m2e", high_}});
  }

  // D rises at t_du and falls at t_dw.
  void dataPulse() {
    const std::string v = number(vdd_);
    out_ << pwl(dataSource(), {{"0", "0"}, {"$&t_du", "0"}, {"$&t_due", v}, {"$&t_dw", v}, {"$&t_dwe", "0"}});
  }

  void transient(double stepNs = maxStepNs) {
    out_ << "tran " << number(stepNs * 1e-9) << " $&stop 0 " << number(stepNs * 1e-9) << "\n";
  }

  std::string supplyCharge(const std::string& name, const std::string& from, const std::string& to) {
    std::string text = "meas tran " + name + "_qp integ " + power_ + " from=" + from + " to=" + to + "\n";
    if (!nwell_.empty()) text += "meas tran " + name + "_qb integ " + nwell_ + " from=" + from + " to=" + to + "\n";
    text += "let " + name + "_q = " + name + "_qp" + (nwell_.empty() ? "" : " + " + name + "_qb") + "\n";
    return text;
  }

  void leakage() {
    if (plan_.leakage.empty()) return;
    out_ << "\n* LEAKAGE, each state just stored by a clock edge\n";
    out_ << "alter c" << lower(card_.flop.output) << " = " << number(card_.stated.loadPf * 1e-12) << "\n";
    const double ramp = card_.stated.slewNs / slewShare * 1e-9;
    for (std::size_t state = 0; state < plan_.leakage.size(); ++state) {
      bool clock = plan_.leakage[state].inputs.at(card_.flop.clock);
      bool data = plan_.leakage[state].inputs.at(card_.flop.data);
      std::string before = clock ? "0" : number(vdd_);
      std::string after = clock ? number(vdd_) : "0";
      std::string level = data ? number(vdd_) : "0";
      out_ << "let t_end = 5e-09\n";
      pads();
      out_ << pwl(clockSource(), {{"0", before}, {"1e-09", before}, {number(1e-9 + ramp), after}});
      out_ << pwl(dataSource(), {{"0", level}});
      out_ << "tran " << number(maxStepNs * 1e-9) << " 5e-09 0 " << number(maxStepNs * 1e-9) << "\n";
      out_ << "let supply = " << power_ << (nwell_.empty() ? "" : " + " + nwell_) << "\n";
      out_ << "meas tran leak avg supply from=4e-09 to=5e-09\n";
      out_ << "meas tran level find " << output_ << " at=5e-09\n";
      out_ << "echo \"emchar l " << state << " i $&leak\"\n";
      out_ << "echo \"emchar l " << state << " o " << card_.flop.output << " $&level\"\n";
      out_ << "destroy all\n";
    }
  }

  void tables() {
    const std::string half = number(vdd_ / 2), low = number(vdd_ * 0.2), high = number(vdd_ * 0.8);
    out_ << "\n* CLOCK-TO-Q TABLES\n";
    out_ << "let i = 0\nwhile i lt " << card_.grid.slewNs.size() << "\n  let j = 0\n  while j lt "
         << card_.grid.loadPf.size() << "\n";
    out_ << "let rc = ramps[i]\nlet rd = " << number(card_.stated.slewNs / slewShare * 1e-9)
         << "\nlet hold = holds[j]\nlet quiet = " << number(quietNs * 1e-9) << "\nlet load = loads[j]\n";
    timeline();
    out_ << "alter c" << lower(card_.flop.output) << " = $&load\n";
    clockCycle();
    dataPulse();
    transient();
    struct Window {
      const char* event;
      const char* start;
      const char* end;
      std::string source;  // whose charge is the input charge
    };
    for (const Window& window : {Window{"r", "$&t_m1", "$&t_n", clockSource()}, Window{"f", "$&t_m2", "$&t_end", clockSource()},
                                 Window{"n", "$&t_n", "$&t_dw", clockSource()}, Window{"u", "$&t_du", "$&t_m1", dataSource()},
                                 Window{"w", "$&t_dw", "$&t_m2", dataSource()}}) {
      std::string e = window.event;
      bool storing = e == "r" || e == "f";
      if (storing) {
        std::string qEdge = e == "r" ? "rise=1" : "fall=1";
        out_ << "meas tran " << e << "_d trig " << clock_ << " val=" << half << " td=" << window.start << " "
             << measuredEdge_ << " targ " << output_ << " val=" << half << " td=" << window.start << " " << qEdge << "\n";
        out_ << "meas tran " << e << "_s trig " << output_ << " val=" << (e == "r" ? low : high) << " td=" << window.start
             << " " << qEdge << " targ " << output_ << " val=" << (e == "r" ? high : low) << " td=" << window.start << " "
             << qEdge << "\n";
      }
      out_ << supplyCharge(e, window.start, window.end);
      out_ << "meas tran " << e << "_c integ i(" << window.source << ") from=" << window.start << " to=" << window.end
           << "\n";
      out_ << "meas tran " << e << "_v find " << output_ << " at=" << window.end << "\n";
      for (const char* measure : {"d", "s", "q", "c", "v"}) {
        if (!storing && (measure[0] == 'd' || measure[0] == 's')) continue;
        out_ << "echo \"emchar k $&i $&j " << e << " " << measure << " $&" << e << "_" << measure << "\"\n";
      }
    }
    out_ << "destroy all\n    let j = j + 1\n  end\n  let i = i + 1\nend\n";
  }

  // One search transient at offsets a1 (at the edge storing 1) and a2 (storing 0); sets p1, p2.
  void searchTransient(bool setup, const std::string& what) {
    const std::string v = number(vdd_);
    if (setup) {
      // D's 50% point reaches the measured edge's 50% point a1 or a2 before it.
      out_ << "let x1 = t_m1mid - a1 - rd / 2\nlet x1e = x1 + rd\n"
           << "let x3 = t_m2mid - a2 - rd / 2\nlet x3e = x3 + rd\n"
           << "let bad = (x1 lt t_p1e) or (x1e gt t_n) or (x3 lt t_ne) or (x3e gt t_end)\n";
      out_ << pwl(dataSource(), {{"0", "0"}, {"$&x1", "0"}, {"$&x1e", v}, {"$&x3", v}, {"$&x3e", "0"}});
    } else {
      // D leaves the stored level a1 or a2 after the measured edge, and returns before the
      // return edge so that the two tests stay apart.
      out_ << "let x1 = t_m1mid + a1 - rd / 2\nlet x1e = x1 + rd\n"
           << "let x2 = t_n - hold / 2\nlet x2e = x2 + rd\n"
           << "let x3 = t_m2mid + a2 - rd / 2\nlet x3e = x3 + rd\n"
           << "let bad = (x1 lt t_due) or (x1e gt x2) or (x3 lt t_dwe) or (x3e gt t_end)\n";
      out_ << pwl(dataSource(), {{"0", "0"},
                                 {"$&t_du", "0"},
                                 {"$&t_due", v},
                                 {"$&x1", v},
                                 {"$&x1e", "0"},
                                 {"$&x2", "0"},
                                 {"$&x2e", v},
                                 {"$&t_dw", v},
                                 {"$&t_dwe", "0"},
                                 {"$&x3", "0"},
                                 {"$&x3e", v}});
    }
    out_ << "if bad\n  echo \"emchar error " << what << ": an offset left the transient\"\nend\n";
    transient(searchStepNs);
    out_ << "let tq1 = t_m1mid + " << number(1 + pushOut) << " * ref1\n"
         << "let tq2 = t_m2mid + " << number(1 + pushOut) << " * ref2\n"
         << "meas tran qa1 find " << output_ << " at=$&tq1\n"
         << "meas tran qe1 find " << output_ << " at=$&t_n\n"
         << "meas tran qa2 find " << output_ << " at=$&tq2\n"
         << "meas tran qe2 find " << output_ << " at=$&t_end\n"
         << "let p1 = (qa1 gt " << number(vdd_ / 2) << ") and (qe1 gt " << number(vdd_ * (1 - levelShare)) << ")\n"
         << "let p2 = (qa2 lt " << number(vdd_ / 2) << ") and (qe2 lt " << number(vdd_ * levelShare) << ")\n"
         << "destroy all\n";
  }

  // Two searches in step: the edge storing 1 and the edge storing 0 share every transient.
  void search(bool setup, std::size_t ci, std::size_t di) {
    const std::string kind = setup ? "s" : "h";
    const std::string what = std::string(setup ? "setup" : "hold") + " search at clock slew " +
                             number(card_.flop.constraintSlewNs[ci]) + " ns, data slew " +
                             number(card_.flop.constraintSlewNs[di]) + " ns";
    const std::string res = number(searchResolutionNs * 1e-9);
    const bool first = ci == 0 && di == 0;
    const std::string width = number((first ? searchFarNs : searchNearNs) * 1e-9);
    const std::string start1 = first ? "0" : (di == 0 ? "row_" + kind + "1" : "last_" + kind + "1");
    const std::string start2 = first ? "0" : (di == 0 ? "row_" + kind + "2" : "last_" + kind + "2");
    out_ << "* " << (setup ? "SETUP" : "HOLD") << " " << ci << " " << di << "\n";
    out_ << "let w1 = " << width << "\nlet w2 = " << width << "\n"
         << "let lo1 = " << start1 << " - w1\nlet hi1 = " << start1 << " + w1\n"
         << "let lo2 = " << start2 << " - w2\nlet hi2 = " << start2 << " + w2\n";

    // Both upper ends must pass and both lower ends fail; a missed end moves out and doubles.
    for (bool upper : {true, false}) {
      out_ << "let tries = 0\nlet done = 0\nwhile done eq 0\n"
           << "let a1 = " << (upper ? "hi1" : "lo1") << "\nlet a2 = " << (upper ? "hi2" : "lo2") << "\n";
      searchTransient(setup, what);
      const char* good = upper ? "1" : "0";
      out_ << "if (p1 eq " << good << ") and (p2 eq " << good << ")\n  let done = 1\nelse\n";
      for (const char* side : {"1", "2"}) {
        std::string s = side;
        if (upper)
          out_ << "  if p" << s << " eq 0\n    let lo" << s << " = hi" << s << "\n    let hi" << s << " = hi" << s
               << " + w" << s << "\n    let w" << s << " = 2 * w" << s << "\n  end\n";
        else
          out_ << "  if p" << s << " eq 1\n    let hi" << s << " = lo" << s << "\n    let lo" << s << " = lo" << s
               << " - w" << s << "\n    let w" << s << " = 2 * w" << s << "\n  end\n";
      }
      out_ << "  let tries = tries + 1\n  if tries gt " << searchWidenings << "\n    echo \"emchar error " << what
           << ": no " << (upper ? "passing" : "failing") << " offset within " << searchWidenings
           << " widenings\"\n    let done = 1\n  end\nend\nend\n";
    }

    // Bisection to the resolution; a finished side repeats its known pass.
    out_ << "while (hi1 - lo1 gt " << res << ") or (hi2 - lo2 gt " << res << ")\n"
         << "let a1 = hi1\nif hi1 - lo1 gt " << res << "\n  let a1 = (lo1 + hi1) / 2\nend\n"
         << "let a2 = hi2\nif hi2 - lo2 gt " << res << "\n  let a2 = (lo2 + hi2) / 2\nend\n";
    searchTransient(setup, what);
    for (const char* side : {"1", "2"}) {
      std::string s = side;
      out_ << "if hi" << s << " - lo" << s << " gt " << res << "\n  if p" << s << " eq 1\n    let hi" << s << " = a" << s
           << "\n  else\n    let lo" << s << " = a" << s << "\n  end\nend\n";
    }
    out_ << "end\n";

    // Setup stores the data's edge; hold tests the data's opposite edge after it.
    const std::string edge1 = setup ? "r" : "f";
    const std::string edge2 = setup ? "f" : "r";
    out_ << "echo \"emchar " << kind << " " << ci << " " << di << " " << edge1 << " $&hi1\"\n";
    out_ << "echo \"emchar " << kind << " " << ci << " " << di << " " << edge2 << " $&hi2\"\n";
    out_ << "let last_" << kind << "1 = hi1\nlet last_" << kind << "2 = hi2\n";
    if (di == 0) out_ << "let row_" << kind << "1 = hi1\nlet row_" << kind << "2 = hi2\n";
  }

  void searches() {
    const std::string half = number(vdd_ / 2);
    out_ << "\n* SETUP AND HOLD\n";
    std::size_t count = card_.flop.constraintSlewNs.size();
    for (std::size_t ci = 0; ci < count; ++ci)
      for (std::size_t di = 0; di < count; ++di) {
        out_ << "\n* REFERENCE " << ci << " " << di << "\n";
        out_ << "let rc = cramps[" << ci << "]\nlet rd = cramps[" << di << "]\nlet hold = "
             << number(holdFor(card_.stated.loadPf) + searchMarginNs * 1e-9) << "\nlet quiet = "
             << number((quietNs + searchMarginNs) * 1e-9) << "\n";
        timeline();
        if (ci == 0 && di == 0) out_ << "alter c" << lower(card_.flop.output) << " = " << number(card_.stated.loadPf * 1e-12) << "\n";
        clockCycle();
        dataPulse();
        transient();
        out_ << "meas tran r_d trig " << clock_ << " val=" << half << " td=$&t_m1 " << measuredEdge_ << " targ " << output_
             << " val=" << half << " td=$&t_m1 rise=1\n";
        out_ << "meas tran f_d trig " << clock_ << " val=" << half << " td=$&t_m2 " << measuredEdge_ << " targ " << output_
             << " val=" << half << " td=$&t_m2 fall=1\n";
        out_ << "let ref1 = r_d\nlet ref2 = f_d\n";
        out_ << "echo \"emchar x " << ci << " " << di << " r $&ref1\"\n";
        out_ << "echo \"emchar x " << ci << " " << di << " f $&ref2\"\n";
        out_ << "destroy all\n";
        search(true, ci, di);
        search(false, ci, di);
      }
  }
};

}  // namespace

std::string flopDeckText(const Plan& plan, const std::string& header) { return FlopDeck(plan).text(header); }

}  // namespace emcasc::chr
