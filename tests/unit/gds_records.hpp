#pragma once

#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

// A GDSII record reader for the tests; it refuses a stream it cannot split exactly.
struct GdsRecord {
  std::uint16_t type = 0;
  std::vector<std::uint8_t> body;

  std::int32_t int16(std::size_t index) const {
    return static_cast<std::int16_t>((body.at(2 * index) << 8) | body.at(2 * index + 1));
  }
  std::int32_t int32(std::size_t index) const {
    std::uint32_t value = 0;
    for (std::size_t i = 0; i < 4; ++i) value = (value << 8) | body.at(4 * index + i);
    return static_cast<std::int32_t>(value);
  }
  double real8(std::size_t index) const {
    std::uint64_t bits = 0;
    for (std::size_t i = 0; i < 8; ++i) bits = (bits << 8) | body.at(8 * index + i);
    double mantissa = static_cast<double>(bits & 0x00FFFFFFFFFFFFFFULL) / std::pow(2.0, 56);
    int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    double value = mantissa * std::pow(16.0, exponent);
    return (bits >> 63) ? -value : value;
  }
  std::string text() const {
    std::string value(body.begin(), body.end());
    while (!value.empty() && value.back() == '\0') value.pop_back();
    return value;
  }
};

inline std::vector<GdsRecord> readGdsRecords(const std::vector<std::uint8_t>& bytes) {
  std::vector<GdsRecord> records;
  std::size_t at = 0;
  while (at < bytes.size()) {
    if (at + 4 > bytes.size()) throw std::runtime_error("truncated record header");
    std::size_t length = (bytes[at] << 8) | bytes[at + 1];
    if (length < 4 || length % 2 || at + length > bytes.size()) throw std::runtime_error("bad record length");
    GdsRecord record;
    record.type = static_cast<std::uint16_t>((bytes[at + 2] << 8) | bytes[at + 3]);
    record.body.assign(bytes.begin() + at + 4, bytes.begin() + at + length);
    records.push_back(record);
    at += length;
  }
  if (records.empty() || records.back().type != 0x0400) throw std::runtime_error("no ENDLIB");
  return records;
}
