#include <algorithm>
#include <cctype>
#include <cstdio>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "deck.hpp"
#include "model.hpp"
#include "text.hpp"

namespace emcasc::chr {

namespace {

// A PWL of flopPwlPoints from times (ngspice expressions or numbers) and levels, padded after
// the end, so that every alter keeps the length the source was made with.
std::string pwl(const std::string& source, std::vector<std::pair<std::string, std::string>> points) {
  int pad = 1;
  while (points.size() < flopPwlPoints) points.emplace_back("$&pad" + std::to_string(pad++), points.back().second);
  if (points.size() != flopPwlPoints) throw std::runtime_error("a PWL of more than " + std::to_string(flopPwlPoints) + " points");
  std::string text = "alter @" + source + "[pwl] = [";
  for (const auto& [time, level] : points) text += " " + time + " " + level;
  return text + " ]\n";
}

class FlopDeck {
 public:
  FlopDeck(const Plan& plan) : plan_(plan), card_(plan.card), vdd_(plan.corner.vdd) {
    rising_ = plan.clockEdge == Edge::Rise;
    low_ = rising_ ? "0" : deckNumber(vdd_);   // the clock before the measured edge
    high_ = rising_ ? deckNumber(vdd_) : "0";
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
    if (card_.flop.constraints) {
      searches();
      pulseWidth();
    }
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

  std::string clockSource() const { return "v" + lower(card_.flop.clock); }
  std::string dataSource() const { return "v" + lower(card_.flop.data); }

  // Every vector the loops change is made before the first analysis, so it lives in the const
  // plot and survives `destroy all`.
  void declare() {
    const auto& slews = card_.grid.slewNs;
    out_ << "compose ramps values";
    for (double slew : slews) out_ << " " << deckNumber(slew / slewShare * 1e-9);
    out_ << "\ncompose loads values";
    for (double load : card_.grid.loadPf) out_ << " " << deckNumber(load * 1e-12);
    out_ << "\ncompose holds values";
    for (double load : card_.grid.loadPf) out_ << " " << deckNumber(holdFor(load));
    out_ << "\n";
    if (card_.flop.constraints) {
      out_ << "compose cramps values";
      for (double slew : card_.flop.constraintSlewNs) out_ << " " << deckNumber(slew / slewShare * 1e-9);
      out_ << "\n";
    }
    for (const char* name : {"i", "j", "rc", "rd", "hold", "load", "t_p1", "t_p1e", "t_du", "t_due",
                             "t_m1", "t_m1e", "t_n", "t_ne", "t_dw", "t_dwe", "t_m2", "t_m2e", "t_end", "stop",
                             "t_m1mid", "t_m2mid", "x1", "x1e", "x2", "x2e", "x3", "x3e", "quiet", "pad1", "pad2",
                             "pad3", "pad4", "pad5", "pad6", "pad7", "pad8", "pad9", "pad10", "pad11", "pad12", "pad13",
                             "pad14", "pad15", "pad16", "pad17", "pad18", "t_q", "t_qe", "z2", "z2e", "r1", "r1e", "o1",
                             "o1e", "c1", "c1e", "f1", "f1e", "floor", "fixed1", "fixed2", "ref1", "ref2", "tq1", "tq2", "p1", "p2", "a1", "a2", "lo1",
                             "hi1", "lo2", "hi2", "w1", "w2", "tries", "done", "bad", "last_s1", "last_s2",
                             "last_h1", "last_h2", "row_s1", "row_s2", "row_h1", "row_h2", "last_a1", "last_a2", "last_b1",
                             "last_b2", "row_a1", "row_a2", "row_b1", "row_b2", "nwin", "y1", "y1e", "y2", "y2e", "z1", "z1e",
                             "u1", "u1e", "u2", "u2e", "u3", "u3e", "u4", "u4e"})
      out_ << "let " << name << " = 0\n";
  }

  void pads() {
    for (std::size_t pad = 1; pad < flopPwlPoints; ++pad) out_ << "let pad" << pad << " = t_end + " << pad << "e-09\n";
  }

  // Times of the transient from rc, rd, hold (after edges that move Q) and quiet, as flopTimes
  // gives them.
  void timeline() {
    out_ << "let t_p1 = " << deckNumber(rampStartNs * 1e-9) << "\n"
         << "let t_p1e = t_p1 + rc\n"
         << "let t_du = t_p1 + rc + hold\n"
         << "let t_due = t_du + rd\n"
         << "let t_m1 = t_du + rd + quiet\n"
         << "let t_m1e = t_m1 + rc\n"
         << "let t_m1mid = t_m1 + rc / 2\n"
         << "let t_n = t_m1 + rc + hold\n"
         << "let t_ne = t_n + rc\n"
         << "let t_dw = t_n + rc + nwin\n"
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
    const std::string v = deckNumber(vdd_);
    out_ << pwl(dataSource(), {{"0", "0"}, {"$&t_du", "0"}, {"$&t_due", v}, {"$&t_dw", v}, {"$&t_dwe", "0"}});
  }

  void transient() { transient(card_.grid.maxStepNs); }

  void transient(double stepNs) {
    out_ << "tran " << deckNumber(stepNs * 1e-9) << " $&stop 0 " << deckNumber(stepNs * 1e-9) << "\n";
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
    out_ << "alter c" << lower(card_.flop.output) << " = " << deckNumber(card_.stated.loadPf * 1e-12) << "\n";
    const double ramp = card_.stated.slewNs / slewShare * 1e-9;
    const std::string edge = deckNumber(flopLeakageEdgeNs * 1e-9);
    const std::string from = deckNumber((flopLeakageEdgeNs + flopLeakageFromNs) * 1e-9);
    const std::string end = deckNumber((flopLeakageEdgeNs + flopLeakageToNs) * 1e-9);
    for (std::size_t state = 0; state < plan_.leakage.size(); ++state) {
      bool clock = plan_.leakage[state].inputs.at(card_.flop.clock);
      bool data = plan_.leakage[state].inputs.at(card_.flop.data);
      std::string before = clock ? "0" : deckNumber(vdd_);
      std::string after = clock ? deckNumber(vdd_) : "0";
      std::string level = data ? deckNumber(vdd_) : "0";
      out_ << "let t_end = " << end << "\n";
      pads();
      out_ << pwl(clockSource(), {{"0", before}, {edge, before}, {deckNumber(flopLeakageEdgeNs * 1e-9 + ramp), after}});
      out_ << pwl(dataSource(), {{"0", level}});
      out_ << "tran " << deckNumber(card_.grid.maxStepNs * 1e-9) << " " << end << " 0 " << deckNumber(card_.grid.maxStepNs * 1e-9) << "\n";
      out_ << "let supply = " << power_ << (nwell_.empty() ? "" : " + " + nwell_) << "\n";
      out_ << "meas tran leak avg supply from=" << from << " to=" << end << "\n";
      out_ << "meas tran level find " << output_ << " at=" << end << "\n";
      out_ << "echo \"emchar l " << state << " i $&leak\"\n";
      out_ << "echo \"emchar l " << state << " o " << card_.flop.output << " $&level\"\n";
      out_ << "destroy all\n";
    }
  }

  void tables() {
    const std::string half = deckNumber(vdd_ / 2), low = deckNumber(vdd_ * 0.2), high = deckNumber(vdd_ * 0.8);
    out_ << "\n* CLOCK-TO-Q TABLES\n";
    out_ << "let i = 0\nwhile i lt " << card_.grid.slewNs.size() << "\n  let j = 0\n  while j lt "
         << card_.grid.loadPf.size() << "\n";
    out_ << "let rc = ramps[i]\nlet rd = " << deckNumber(card_.stated.slewNs / slewShare * 1e-9)
         << "\nlet hold = holds[j]\nlet quiet = " << deckNumber(quietNs * 1e-9) << "\nlet nwin = quiet\nlet load = loads[j]\n";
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

  // The test current: it pulls Q down after the edge storing 1 and up after the edge storing 0.
  void pullOn() {
    const std::string on = deckNumber(testCurrentA), off = "0", reverse = deckNumber(-testCurrentA);
    out_ << "let u1 = t_m1mid + " << deckNumber(testDelayNs * 1e-9) << "\nlet u1e = u1 + 1e-11\n"
         << "let u2 = u1 + " << deckNumber(testLengthNs * 1e-9) << "\nlet u2e = u2 + 1e-11\n"
         << "let u3 = t_m2mid + " << deckNumber(testDelayNs * 1e-9) << "\nlet u3e = u3 + 1e-11\n"
         << "let u4 = u3 + " << deckNumber(testLengthNs * 1e-9) << "\nlet u4e = u4 + 1e-11\n";
    out_ << pwl(currentSource(), {{"0", off}, {"$&u1", off}, {"$&u1e", on}, {"$&u2", on}, {"$&u2e", off},
                                  {"$&u3", off}, {"$&u3e", reverse}, {"$&u4", reverse}, {"$&u4e", off}});
  }

  void pullOff() { out_ << pwl(currentSource(), {{"0", "0"}}); }

  std::string currentSource() const { return "i" + lower(card_.flop.output); }

  // One search transient at offsets a1 (at the edge storing 1) and a2 (storing 0); sets p1, p2.
  // Where Q switches it must cross 50% within the push-out; where it already holds the bit
  // (same) it must not leave its rail; either way it must hold against the test current.
  void searchTransient(bool setup, bool same, const std::string& what) {
    const std::string v = deckNumber(vdd_);
    pullOn();
    if (setup && !same) {
      // D's 50% point reaches the measured edge's 50% point a1 or a2 before it.
      out_ << "let x1 = t_m1mid - a1 - rd / 2\nlet x1e = x1 + rd\n"
           << "let x3 = t_m2mid - a2 - rd / 2\nlet x3e = x3 + rd\n"
           << "let bad = (x1 lt t_p1e) or (x1e gt t_n) or (x3 lt t_ne) or (x3e gt t_end)\n";
      out_ << pwl(dataSource(), {{"0", "0"}, {"$&x1", "0"}, {"$&x1e", v}, {"$&x3", v}, {"$&x3e", "0"}});
    } else if (!same) {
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
    } else if (setup) {
      // The first edge stores 1. D falls, and rises a1 before the edge that stores 1 again;
      // it falls before the return edge, which stores 0, rises, and falls a2 before the edge
      // that stores 0 again.
      out_ << "let x1 = t_m1mid - a1 - rd / 2\nlet x1e = x1 + rd\n"
           << "let y1 = t_n - quiet\nlet y1e = y1 + rd\n"
           << "let y2 = t_ne + " << deckNumber(quietNs * 1e-9) << "\nlet y2e = y2 + rd\n"
           << "let x3 = t_m2mid - a2 - rd / 2\nlet x3e = x3 + rd\n"
           << "let z1 = t_p1e + " << deckNumber(quietNs * 1e-9) << "\nlet z1e = z1 + rd\n"
           << "let bad = (x1 lt z1e) or (x1e gt y1) or (y1 lt u2e) or (x3 lt y2e) or (x3e gt t_end)\n";
      out_ << pwl(dataSource(), {{"0", v},
                                 {"$&z1", v},
                                 {"$&z1e", "0"},
                                 {"$&x1", "0"},
                                 {"$&x1e", v},
                                 {"$&y1", v},
                                 {"$&y1e", "0"},
                                 {"$&y2", "0"},
                                 {"$&y2e", v},
                                 {"$&x3", v},
                                 {"$&x3e", "0"}});
    } else {
      // The first edge stores 1 and so does the next; D falls a1 after it, so the return edge
      // stores 0, and the next edge stores 0 again before D rises a2 after it.
      out_ << "let x1 = t_m1mid + a1 - rd / 2\nlet x1e = x1 + rd\n"
           << "let x3 = t_m2mid + a2 - rd / 2\nlet x3e = x3 + rd\n"
           << "let bad = (x1 lt t_p1e) or (x1e gt (t_n - quiet)) or (x3 lt t_ne) or (x3e gt t_end)\n";
      out_ << pwl(dataSource(), {{"0", v}, {"$&x1", v}, {"$&x1e", "0"}, {"$&x3", "0"}, {"$&x3e", v}});
    }
    out_ << "if bad\n  echo \"emchar error " << what << ": an offset left the transient\"\nend\n";
    transient(searchStepNs);
    const std::string high = deckNumber(vdd_ * (1 - levelShare)), low = deckNumber(vdd_ * levelShare);
    out_ << "meas tran qp1 find " << output_ << " at=$&u2\n"
         << "meas tran qp2 find " << output_ << " at=$&u4\n";
    if (same) {
      out_ << "meas tran qlo1 min " << output_ << " from=$&t_m1 to=$&u2\n"
           << "meas tran qhi2 max " << output_ << " from=$&t_m2 to=$&u4\n"
           << "let p1 = (qlo1 gt " << high << ") and (qp1 gt " << high << ")\n"
           << "let p2 = (qhi2 lt " << low << ") and (qp2 lt " << low << ")\n";
    } else {
      out_ << "let tq1 = t_m1mid + " << deckNumber(1 + pushOut) << " * ref1\n"
           << "let tq2 = t_m2mid + " << deckNumber(1 + pushOut) << " * ref2\n"
           << "meas tran qa1 find " << output_ << " at=$&tq1\n"
           << "meas tran qe1 find " << output_ << " at=$&t_n\n"
           << "meas tran qa2 find " << output_ << " at=$&tq2\n"
           << "meas tran qe2 find " << output_ << " at=$&t_end\n"
           << "let p1 = (qa1 gt " << deckNumber(vdd_ / 2) << ") and (qe1 gt " << high << ") and (qp1 gt " << high << ")\n"
           << "let p2 = (qa2 lt " << deckNumber(vdd_ / 2) << ") and (qe2 lt " << low << ") and (qp2 lt " << low << ")\n";
    }
    out_ << "destroy all\n";
  }

  // Two searches in step from a1 and a2, whose transient `run` sets p1 and p2. Both upper ends
  // must pass and both lower ends fail; a missed end moves out and doubles. The bracket then
  // halves to the resolution, and a finished side repeats its known pass. Leaves hi1 and hi2.
  // With a floor, no offset goes below it, and a side that passes at the floor ends there.
  void bisect(const std::string& start1, const std::string& start2, double widthNs, const std::string& what,
              const std::function<void()>& run, const std::string& floor = "") {
    const std::string res = deckNumber(searchResolutionNs * 1e-9);
    out_ << "let w1 = " << deckNumber(widthNs * 1e-9) << "\nlet w2 = w1\n"
         << "let lo1 = " << start1 << " - w1\nlet hi1 = " << start1 << " + w1\n"
         << "let lo2 = " << start2 << " - w2\nlet hi2 = " << start2 << " + w2\n"
         << "let fixed1 = 0\nlet fixed2 = 0\n";
    auto clamp = [&](const std::string& side, const std::string& indent) {
      if (!floor.empty())
        out_ << indent << "if lo" << side << " lt " << floor << "\n" << indent << "  let lo" << side << " = " << floor
             << "\n" << indent << "end\n";
    };
    clamp("1", "");
    clamp("2", "");
    for (bool upper : {true, false}) {
      out_ << "let tries = 0\nlet done = 0\nwhile done eq 0\n"
           << "let a1 = " << (upper ? "hi1" : "lo1") << "\nlet a2 = " << (upper ? "hi2" : "lo2") << "\n";
      if (!upper)
        out_ << "if fixed1 eq 1\n  let a1 = hi1\nend\nif fixed2 eq 1\n  let a2 = hi2\nend\n";
      run();
      if (!upper && !floor.empty())
        for (const char* side : {"1", "2"}) {
          std::string s = side;
          out_ << "if (fixed" << s << " eq 0) and (p" << s << " eq 1) and (lo" << s << " le " << floor << ")\n"
               << "  let hi" << s << " = lo" << s << "\n  let lo" << s << " = lo" << s << " - " << res << "\n"
               << "  let fixed" << s << " = 1\nend\n";
        }
      if (upper)
        out_ << "if (p1 eq 1) and (p2 eq 1)\n  let done = 1\nelse\n";
      else
        out_ << "if ((p1 eq 0) or (fixed1 eq 1)) and ((p2 eq 0) or (fixed2 eq 1))\n  let done = 1\nelse\n";
      for (const char* side : {"1", "2"}) {
        std::string s = side;
        if (upper) {
          out_ << "  if p" << s << " eq 0\n    let lo" << s << " = hi" << s << "\n    let hi" << s << " = hi" << s
               << " + w" << s << "\n    let w" << s << " = 2 * w" << s << "\n  end\n";
        } else {
          out_ << "  if (p" << s << " eq 1) and (fixed" << s << " eq 0)\n    let hi" << s << " = lo" << s << "\n    let lo"
               << s << " = lo" << s << " - w" << s << "\n    let w" << s << " = 2 * w" << s << "\n";
          clamp(s, "    ");
          out_ << "  end\n";
        }
      }
      out_ << "  let tries = tries + 1\n  if tries gt " << searchWidenings << "\n    echo \"emchar error " << what
           << ": no " << (upper ? "passing" : "failing") << " offset within " << searchWidenings
           << " widenings\"\n    let done = 1\n  end\nend\nend\n";
    }
    out_ << "while (hi1 - lo1 gt " << res << ") or (hi2 - lo2 gt " << res << ")\n"
         << "let a1 = hi1\nif hi1 - lo1 gt " << res << "\n  let a1 = (lo1 + hi1) / 2\nend\n"
         << "let a2 = hi2\nif hi2 - lo2 gt " << res << "\n  let a2 = (lo2 + hi2) / 2\nend\n";
    run();
    for (const char* side : {"1", "2"}) {
      std::string s = side;
      out_ << "if hi" << s << " - lo" << s << " gt " << res << "\n  if p" << s << " eq 1\n    let hi" << s << " = a" << s
           << "\n  else\n    let lo" << s << " = a" << s << "\n  end\nend\n";
    }
    out_ << "end\n";
  }

  // The edge storing 1 and the edge storing 0 share every transient.
  void search(bool setup, bool same, std::size_t ci, std::size_t di) {
    const std::string kind = same ? (setup ? "a" : "b") : (setup ? "s" : "h");
    const std::string what = std::string(setup ? "setup" : "hold") + (same ? " (Q already stored)" : "") +
                             " search at clock slew " + deckNumber(card_.flop.constraintSlewNs[ci]) + " ns, data slew " +
                             deckNumber(card_.flop.constraintSlewNs[di]) + " ns";
    const bool first = ci == 0 && di == 0;
    const std::string start1 = first ? "0" : (di == 0 ? "row_" + kind + "1" : "last_" + kind + "1");
    const std::string start2 = first ? "0" : (di == 0 ? "row_" + kind + "2" : "last_" + kind + "2");
    out_ << "* " << (setup ? "SETUP" : "HOLD") << (same ? " SAME" : "") << " " << ci << " " << di << "\n";
    bisect(start1, start2, first ? searchFarNs : searchNearNs, what, [&] { searchTransient(setup, same, what); });

    // Setup stores the data's edge; hold tests the data's opposite edge after it.
    const std::string edge1 = setup ? "r" : "f";
    const std::string edge2 = setup ? "f" : "r";
    out_ << "echo \"emchar " << kind << " " << ci << " " << di << " " << edge1 << " $&hi1\"\n";
    out_ << "echo \"emchar " << kind << " " << ci << " " << di << " " << edge2 << " $&hi2\"\n";
    out_ << "let last_" << kind << "1 = hi1\nlet last_" << kind << "2 = hi2\n";
    if (di == 0) out_ << "let row_" << kind << "1 = hi1\nlet row_" << kind << "2 = hi2\n";
  }

  // One pulse-width transient. The latch that the measured edge closes first stores 0. D rises,
  // a clock pulse of a1 opens and closes that latch, D falls, and the latch must hold 1 under
  // the test current. A wide pulse then stores 1 whatever a1 did, D falls, a pulse of a2 stores
  // 0, D rises, and the latch must hold 0.
  void pulseTransient(const std::string& what) {
    const std::string v = deckNumber(vdd_);
    const std::string gap = deckNumber(quietNs * 1e-9);
    out_ << "let t_p1 = " << deckNumber(rampStartNs * 1e-9) << "\nlet t_p1e = t_p1 + rc\n"
         << "let t_q = t_p1 + rc + hold\nlet t_qe = t_q + rc\n"
         << "let t_du = t_q + rc + quiet\nlet t_due = t_du + rd\n"
         << "let x1 = t_du + rd + quiet\nlet x1e = x1 + rc\n"
         << "let y1 = x1 + a1\nlet y1e = y1 + rc\nlet t_m1mid = y1 + rc / 2\n"
         << "let z1 = y1e + " << gap << "\nlet z1e = z1 + rd\n"
         << "let r1 = y1 + rc + hold\nlet r1e = r1 + rd\n"
         << "let o1 = r1 + rd + quiet\nlet o1e = o1 + rc\n"
         << "let c1 = o1 + rc + " << deckNumber(presetPulseNs * 1e-9) << "\nlet c1e = c1 + rc\n"
         << "let f1 = c1 + rc + quiet\nlet f1e = f1 + rd\n"
         << "let x3 = f1 + rd + quiet\nlet x3e = x3 + rc\n"
         << "let y2 = x3 + a2\nlet y2e = y2 + rc\nlet t_m2mid = y2 + rc / 2\n"
         << "let z2 = y2e + " << gap << "\nlet z2e = z2 + rd\n"
         << "let t_end = y2 + rc + hold\nlet stop = t_end + 1e-12\n"
         << "let bad = (a1 lt rc) or (a2 lt rc)\n";
    pads();
    pullOn();
    out_ << pwl(clockSource(), {{"0", high_},    {"$&t_p1", high_}, {"$&t_p1e", low_}, {"$&t_q", low_},
                                {"$&t_qe", high_}, {"$&x1", high_},   {"$&x1e", low_},  {"$&y1", low_},
                                {"$&y1e", high_}, {"$&o1", high_},   {"$&o1e", low_},  {"$&c1", low_},
                                {"$&c1e", high_}, {"$&x3", high_},   {"$&x3e", low_},  {"$&y2", low_},
                                {"$&y2e", high_}});
    out_ << pwl(dataSource(), {{"0", "0"}, {"$&t_du", "0"}, {"$&t_due", v}, {"$&z1", v}, {"$&z1e", "0"},
                               {"$&r1", "0"}, {"$&r1e", v}, {"$&f1", v}, {"$&f1e", "0"}, {"$&z2", "0"},
                               {"$&z2e", v}});
    out_ << "if bad\n  echo \"emchar error " << what << ": a pulse narrower than the clock's ramp\"\nend\n";
    transient(searchStepNs);
    out_ << "meas tran qp1 find " << output_ << " at=$&u2\n"
         << "meas tran qp2 find " << output_ << " at=$&u4\n"
         << "let p1 = qp1 gt " << deckNumber(vdd_ * (1 - levelShare)) << "\n"
         << "let p2 = qp2 lt " << deckNumber(vdd_ * levelShare) << "\n"
         << "destroy all\n";
  }

  // The least pulse that opens and closes the latch of the measured edge, for both bits, at the
  // fastest constraint slew.
  void pulseWidth() {
    const std::string what = std::string("pulse-width search of the ") + (rising_ ? "low" : "high") + " clock phase";
    const double settle = std::max(holdFor(card_.stated.loadPf), (testDelayNs + testLengthNs + quietNs) * 1e-9);
    out_ << "\n* PULSE WIDTH\n"
         << "let rc = cramps[0]\nlet rd = cramps[0]\nlet hold = " << deckNumber(settle + searchMarginNs * 1e-9)
         << "\nlet quiet = " << deckNumber((quietNs + searchMarginNs) * 1e-9) << "\n";
    // A pulse narrower than its ramps does not reach the rails, so the search floor is the ramp.
    out_ << "let floor = rc + 1e-12\n";
    bisect(deckNumber(pulseStartNs * 1e-9), deckNumber(pulseStartNs * 1e-9), searchFarNs, what, [&] { pulseTransient(what); },
           "floor");
    out_ << "echo \"emchar w 1 $&hi1\"\necho \"emchar w 0 $&hi2\"\n";
  }

  void searches() {
    const std::string half = deckNumber(vdd_ / 2);
    out_ << "\n* SETUP AND HOLD\n";
    std::size_t count = card_.flop.constraintSlewNs.size();
    for (std::size_t ci = 0; ci < count; ++ci)
      for (std::size_t di = 0; di < count; ++di) {
        out_ << "\n* REFERENCE " << ci << " " << di << "\n";
        // Windows after an edge that stores a bit hold the test current, and those for the
        // data hold the largest offsets the searches move them by.
        const double settle = std::max(holdFor(card_.stated.loadPf), (testDelayNs + testLengthNs + quietNs) * 1e-9);
        out_ << "let rc = cramps[" << ci << "]\nlet rd = cramps[" << di << "]\nlet hold = "
             << deckNumber(settle + searchMarginNs * 1e-9) << "\nlet quiet = "
             << deckNumber((quietNs + searchMarginNs) * 1e-9) << "\nlet nwin = quiet\n";
        timeline();
        pullOff();
        if (ci == 0 && di == 0) out_ << "alter c" << lower(card_.flop.output) << " = " << deckNumber(card_.stated.loadPf * 1e-12) << "\n";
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
        search(true, false, ci, di);
        search(false, false, ci, di);

        // Where Q already holds the bit, the return edge stores the opposite one and needs
        // the settling window too.
        out_ << "let nwin = hold\n";
        timeline();
        clockCycle();
        search(true, true, ci, di);
        search(false, true, ci, di);
      }
  }
};

}  // namespace

std::string flopDeckText(const Plan& plan, const std::string& header) { return FlopDeck(plan).text(header); }

}  // namespace emcasc::chr
