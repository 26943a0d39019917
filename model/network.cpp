#include "network.hpp"

#include <cmath>

namespace pllmodel {

double phi1(double z) {
    if (std::abs(z) < 1e-5) return 1.0 + z / 2.0 + z * z / 6.0;
    return std::expm1(z) / z;
}

FilterNetwork::FilterNetwork(const FilterValues& values, double preset_ohms) {
    const double g1 = 1.0 / values.r1, g3 = 1.0 / values.r3;
    const double gp = preset_ohms > 0 ? 1.0 / preset_ohms : 0.0;
    Eigen::Matrix3d g;
    g << g1 + g3 + gp, -g1, -g3,
         -g1, g1, 0.0,
         -g3, 0.0, g3;
    const Eigen::Vector3d c(values.c2, values.c1, values.c3);
    const Eigen::Vector3d root = c.cwiseSqrt();
    const Eigen::Vector3d inverse_root = root.cwiseInverse();

    // Symmetric form
    const Eigen::Matrix3d s = inverse_root.asDiagonal() * g * inverse_root.asDiagonal();
    Eigen::SelfAdjointEigenSolver<Eigen::Matrix3d> solver(s);
    const Eigen::Matrix3d q = solver.eigenvectors();
    lambda_ = -solver.eigenvalues();
    to_nodes_ = inverse_root.asDiagonal() * q;
    to_modes_ = q.transpose() * root.asDiagonal();
    source_ = q.transpose() * Eigen::Vector3d(inverse_root(0), 0.0, 0.0);
}

FilterNetwork::Interval FilterNetwork::begin(const FilterState& x, double source_amps) const {
    Interval interval;
    interval.start = to_modes_ * Eigen::Vector3d(x.vin, x.vc1, x.vctrl);
    interval.drive = source_ * source_amps;
    return interval;
}

Eigen::Vector3d FilterNetwork::modal(double t, const Interval& interval) const {
    Eigen::Vector3d z;
    for (int i = 0; i < 3; i++) {
        const double lt = lambda_(i) * t;
        z(i) = std::exp(lt) * interval.start(i) + t * phi1(lt) * interval.drive(i);
    }
    return z;
}

FilterState FilterNetwork::at(const Interval& interval, double t) const {
    const Eigen::Vector3d x = to_nodes_ * modal(t, interval);
    return {x(0), x(1), x(2)};
}

double FilterNetwork::vctrl_at(const Interval& interval, double t) const {
    return to_nodes_.row(2).dot(modal(t, interval));
}

}  // namespace pllmodel
