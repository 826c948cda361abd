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

// The weighted 3-sigma point of one side with a response g known for every die as control variate:
// g's own 3-sigma point plus the weighted point of the values less that of g's responses, so the
// noise of the weights falls on what the values do apart from g. `values` and `weights` are the
// settled dies, `above_weights` those that never settled and stand above every settled die,
// `responses` and `response_weights` g and the weight of every die, settled or not. The tail is
// kLowerTail of three_point.h. Throws std::domain_error where the weight does not reach the tail.
double controlled_quantile(const std::vector<double>& values, const std::vector<double>& weights,
                           const std::vector<double>& above_weights, const std::vector<double>& responses,
                           const std::vector<double>& response_weights, double response_point, bool upper);

// (sum w)^2 / sum w^2.
double effective_count(const std::vector<double>& weights);

}  // namespace racorr::model
