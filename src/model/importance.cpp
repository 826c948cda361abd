#include "model/importance.h"

#include "model/three_point.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace racorr::model {

namespace {

double squared_distance(const std::vector<double>& one, const std::vector<double>& other) {
  double sum = 0;
  for (size_t k = 0; k < one.size(); ++k) sum += (one[k] - other[k]) * (one[k] - other[k]);
  return sum;
}

void check_dies(const std::vector<double>& values, const std::vector<double>& weights) {
  if (values.size() != weights.size())
    throw std::invalid_argument("weighted quantile: " + std::to_string(values.size()) + " values and " +
                                std::to_string(weights.size()) + " weights");
  for (size_t i = 0; i < values.size(); ++i) {
    if (!std::isfinite(values[i]))
      throw std::invalid_argument("weighted quantile: the value of die " + std::to_string(i) + " is not finite");
    if (!std::isfinite(weights[i]) || weights[i] < 0)
      throw std::invalid_argument("weighted quantile: the weight of die " + std::to_string(i) + " (" +
                                  std::to_string(weights[i]) + ") is negative or not finite");
  }
}

// The dies are sorted from the far end of the tail inwards (`upper` puts the largest first).
double weighted_quantile(const std::vector<double>& values, const std::vector<double>& weights, double tail,
                         bool upper) {
  check_dies(values, weights);
  if (!(tail > 0) || !std::isfinite(tail))
    throw std::invalid_argument("weighted quantile: the tail " + std::to_string(tail) + " is not positive");

  std::vector<std::pair<double, double>> dies;
  for (size_t i = 0; i < values.size(); ++i)
    if (weights[i] > 0) dies.emplace_back(values[i], weights[i]);
  if (upper)
    std::sort(dies.begin(), dies.end(), [](const auto& x, const auto& y) { return x.first > y.first; });
  else
    std::sort(dies.begin(), dies.end(), [](const auto& x, const auto& y) { return x.first < y.first; });

  const double count = double(values.size());
  double total = 0;
  for (const auto& die : dies) total += die.second;
  if (dies.empty() || !(total / count >= tail))
    throw std::domain_error("weighted quantile: the dies hold a share of " + std::to_string(total / std::max(count, 1.0)) +
                            ", which does not reach the tail " + std::to_string(tail));

  // Each die stands at the middle of its own step of the weighted share, and the quantile is
  // joined linearly between those points and held flat beyond the first and the last.
  double passed = 0, previous_share = 0, previous_value = dies.front().first;
  for (size_t i = 0; i < dies.size(); ++i) {
    const double share = (passed + dies[i].second / 2) / count;
    if (tail <= share) {
      if (i == 0) return dies.front().first;
      const double fraction = (tail - previous_share) / (share - previous_share);
      return previous_value + fraction * (dies[i].first - previous_value);
    }
    passed += dies[i].second;
    previous_share = share;
    previous_value = dies[i].first;
  }
  return dies.back().first;
}

}  // namespace

// MIXTURE WEIGHT

double mixture_weight(const std::vector<double>& die, const std::vector<std::vector<double>>& centres) {
  if (die.empty()) throw std::invalid_argument("mixture weight: the die has no devices");
  if (centres.empty()) throw std::invalid_argument("mixture weight: no centres");
  for (double entry : die)
    if (!std::isfinite(entry)) throw std::invalid_argument("mixture weight: the die holds a value that is not finite");
  for (const auto& centre : centres) {
    if (centre.size() != die.size())
      throw std::invalid_argument("mixture weight: a centre of " + std::to_string(centre.size()) + " devices for a die of " +
                                  std::to_string(die.size()));
    for (double entry : centre)
      if (!std::isfinite(entry)) throw std::invalid_argument("mixture weight: a centre holds a value that is not finite");
  }

  // In logs, because far from every centre each density underflows while their ratio does not.
  // The constants of the densities cancel.
  std::vector<double> logs;
  for (const auto& centre : centres) logs.push_back(-0.5 * squared_distance(die, centre));
  const double largest = *std::max_element(logs.begin(), logs.end());
  double sum = 0;
  for (double value : logs) sum += std::exp(value - largest);
  const double log_mixture = largest + std::log(sum / double(centres.size()));
  const double log_fresh = -0.5 * squared_distance(die, std::vector<double>(die.size(), 0.0));
  return std::exp(log_fresh - log_mixture);
}

// WEIGHTED QUANTILES

double weighted_upper_quantile(const std::vector<double>& values, const std::vector<double>& weights, double tail) {
  return weighted_quantile(values, weights, tail, true);
}

double weighted_lower_quantile(const std::vector<double>& values, const std::vector<double>& weights, double tail) {
  return weighted_quantile(values, weights, tail, false);
}

double effective_count(const std::vector<double>& weights) {
  // Scaled by the largest weight, so the squares cannot overflow.
  double largest = 0;
  for (double weight : weights) {
    if (!std::isfinite(weight) || weight < 0)
      throw std::invalid_argument("effective count: a weight is negative or not finite");
    largest = std::max(largest, weight);
  }
  if (largest == 0) return 0;
  double sum = 0, squares = 0;
  for (double weight : weights) {
    sum += weight / largest;
    squares += (weight / largest) * (weight / largest);
  }
  return sum * sum / squares;
}

double controlled_quantile(const std::vector<double>& values, const std::vector<double>& weights,
                           const std::vector<double>& above_weights, const std::vector<double>& responses,
                           const std::vector<double>& response_weights, double response_point, bool upper) {
  if (response_weights.size() != values.size() + above_weights.size() || responses.size() != response_weights.size())
    throw std::invalid_argument("controlled quantile: " + std::to_string(responses.size()) + " responses for " +
                                std::to_string(values.size()) + " settled and " + std::to_string(above_weights.size()) +
                                " unsettled dies");
  const double count = double(response_weights.size());
  double above = 0;
  for (double weight : above_weights) above += weight / count;
  double tail = kLowerTail - (upper ? above : 0);
  if (!(tail > 0)) throw std::domain_error("dies that never settled hold the whole upper tail");
  std::vector<double> scaled;
  for (double weight : weights) scaled.push_back(weight * double(values.size()) / count);
  double own = upper ? weighted_upper_quantile(values, scaled, tail) : weighted_lower_quantile(values, scaled, tail);
  double response = upper ? weighted_upper_quantile(responses, response_weights, kLowerTail)
                          : weighted_lower_quantile(responses, response_weights, kLowerTail);
  return response_point + own - response;
}

}  // namespace racorr::model
