// Quantizer input and output of the Verilated modulator, one pair a divider cycle after lock

#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <memory>
#include <stdexcept>
#include <string>

#include "known_answers.hpp"
#include "loop.hpp"
#include "spectrum.hpp"

using namespace pllmodel;
using namespace logicbench;

namespace {

constexpr long kLockLimitCycles = 62500;  // 250 us

// Takes a3 and b on every rising divider edge, once recording is on
class Recorder : public Logic {
public:
    explicit Recorder(std::unique_ptr<Logic> inner) : inner_(std::move(inner)) {}

    void eval(const LogicInputs& in, LogicOutputs& out) override {
        inner_->eval(in, out);
        if (recording_ && in.div && !last_div_) {
            const auto sample = inner_->modulator();
            if (!sample)
                throw std::runtime_error("the logic does not expose its modulator");
            if (sample->b != (sample->a3 >= 0) || out.p != static_cast<unsigned>(n_ - 16) + sample->b)
                throw std::runtime_error(format("divider edge %zu: a3 %d, b %d and p %u disagree", stream_.v.size(),
                                                sample->a3, sample->b ? 1 : 0, out.p));
            stream_.v.push_back(sample->a3);
            stream_.y.push_back(sample->b ? m_ : -m_);
        }
        last_div_ = in.div;
    }

    std::string name() const override { return inner_->name(); }

    void record(const Channel& c) {
        n_ = c.n;
        m_ = c.m;
        recording_ = true;
    }
    const spectrum::Stream& stream() const { return stream_; }

private:
    std::unique_ptr<Logic> inner_;
    bool recording_ = false, last_div_ = false;
    int n_ = 0, m_ = 0;
    spectrum::Stream stream_;
};

Channel parse_channel(const std::string& text) {
    int n = 0, k = 0, m = 0;
    char tail = 0;
    if (std::sscanf(text.c_str(), "%d:%d:%d%c", &n, &k, &m, &tail) != 3)
        throw std::runtime_error("channel '" + text + "' is not N:K:M");
    return fractional_channel(n, k, m);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 6) {
        std::fprintf(stderr, "usage: modulator_stream INPUTS SET N:K:M SAMPLES OUT\n");
        return 2;
    }
    try {
        const BenchInputs inputs = read_inputs(argv[1]);
        const ParameterSet& set = inputs.set(argv[2]);
        const Channel channel = parse_channel(argv[3]);
        const long samples = std::atol(argv[4]);
        if (samples < 1)
            throw std::runtime_error(std::string("bad sample count ") + argv[4]);

        auto logic = make_verilated_logic();
        if (!logic)
            throw std::runtime_error("built without the Verilated logic");
        auto recorder = std::make_unique<Recorder>(std::move(logic));
        Recorder& record = *recorder;
        Loop loop(set.params, std::move(recorder));

        // Cold start as in the bench's cases
        loop.reset();
        loop.write_register(kModulus, static_cast<unsigned>(channel.m));
        loop.load_channel(channel);
        while (!loop.lock() && loop.reference_cycle() < kLockLimitCycles)
            loop.run_cycles(1);
        if (!loop.lock())
            throw std::runtime_error(format("no lock on %s within %ld reference cycles", describe(channel).c_str(),
                                            kLockLimitCycles));
        const long lock_cycle = loop.reference_cycle();

        record.record(channel);
        while (static_cast<long>(record.stream().v.size()) < samples)
            loop.run_cycles(1);
        spectrum::Stream stream = record.stream();
        stream.v.resize(samples);
        stream.y.resize(samples);

        const std::string comment = format("pll_logic Verilated in the loop model, set %s, %s, lock at reference cycle "
                                           "%ld, divider edges from there on, v is a3 and y is M (2b - 1)",
                                           argv[2], describe(channel).c_str(), lock_cycle);
        spectrum::write_stream(argv[5], stream, comment);
        std::printf("# stream: %s, %ld samples to %s, cpu %.2f s\n", comment.c_str(), samples, argv[5],
                    static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "modulator_stream: %s\n", e.what());
        return 1;
    }
    return 0;
}
