#pragma once

#include <vector>

namespace racorr::model {

// Importance-sampled dies around a tail: each die is a standard normal vector z (one value a
// device, in units of its sigma) drawn from an equal mixture of unit normals centred on
// `centres`, and weighted by the likelihood ratio phi(z) / mean_i phi(z - centre_i), so that
// sum_i w_i [T_i > t] / N estimates the share of the fresh dies above t.
double mixture_weight(const std::vector<double>& die, const std::vector<std::vector<double>>& centres);

// The t at which the weighted share above t (upper) or below t (lower) reaches `tail`, over the
// N = values.size() dies, joined linearly between sorted values. Throws std::invalid_argument
// where the sizes differ, a value or weight is not finite or a weight is negative, and
// std::domain_error where the whole weight of the dies does not reach the tail.
double weighted_upper_quantile(const std::vector<double>& values, const std::vector<double>& weights, double tail);
double weighted_lower_quantile(const std::vector<double>& values, const std::vector<double>& weights, double tail);

// (sum w)^2 / sum w^2.
double effective_count(const std::vector<double>& weights);

}  // namespace racorr::model
