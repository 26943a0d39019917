// Third-order loop filter, solved exactly in its modes
#pragma once

#include <Eigen/Dense>

#include "parameters.hpp"

namespace pllmodel {

// Node voltages of the filter: the pump output (across C2), C1 and C3 (vctrl)
struct FilterState {
    double vin = 0, vc1 = 0, vctrl = 0;
};

// The network C x' = -G x + e_in i is similar to a symmetric matrix, so its modes are real.
// With V = C^-1/2 Q and the source held constant, each mode z = V^-1 x follows
//   z(t) = exp(lambda t) z(0) + t phi1(lambda t) w,   w = V^-1 C^-1 e_in i,
// which is the matrix exponential of the state equations written in its eigenbasis.
class FilterNetwork {
public:
    FilterNetwork() = default;
    // A preset resistance of zero leaves the preset switch open
    FilterNetwork(const FilterValues& values, double preset_ohms);

    // One interval under a constant source current into the pump node
    struct Interval {
        Eigen::Vector3d start;  // modal state at the interval's start
        Eigen::Vector3d drive;  // w of the source
    };

    Interval begin(const FilterState& x, double source_amps) const;
    FilterState at(const Interval& interval, double t) const;
    double vctrl_at(const Interval& interval, double t) const;

    const Eigen::Vector3d& eigenvalues() const { return lambda_; }

private:
    Eigen::Vector3d modal(double t, const Interval& interval) const;

    Eigen::Vector3d lambda_ = Eigen::Vector3d::Zero();
    Eigen::Matrix3d to_nodes_ = Eigen::Matrix3d::Identity();
    Eigen::Matrix3d to_modes_ = Eigen::Matrix3d::Identity();
    Eigen::Vector3d source_ = Eigen::Vector3d::Zero();
};

// (exp(z) - 1) / z, without cancellation near zero
double phi1(double z);

}  // namespace pllmodel
