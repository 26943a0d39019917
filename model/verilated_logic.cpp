#include "logic.hpp"

#ifdef PLLMODEL_VERILATED

#include "Vpll_logic.h"
#include "Vpll_logic___024root.h"
#include "verilated.h"

namespace pllmodel {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
        context_->debug(0);
        top_ = std::make_unique<Vpll_logic>(context_.get(), "pll_logic");
    }
    ~VerilatedLogic() override { top_->final(); }

    void eval(const LogicInputs& in, LogicOutputs& out) override {
        top_->ref = in.ref;
        top_->div = in.div;
        top_->rst_n = in.rst_n;
        top_->channel = in.channel & 0x3ffff;
        top_->channel_load = in.channel_load;
        top_->reg_addr = in.reg_addr & 3;
        top_->reg_wdata = in.reg_wdata & 0xffff;
        top_->reg_write = in.reg_write;
        top_->reg_read = in.reg_read;
        top_->eval();
        out.p = top_->p;
        out.band = top_->band;
        out.icp = top_->icp;
        out.ctrim = top_->ctrim;
        out.vsel = top_->vsel;
        out.preset = top_->preset;
        out.force = top_->force;
        out.pfd_hold = top_->pfd_hold;
        out.lock = top_->lock;
        out.lol = top_->lol;
        out.reg_rdata = top_->reg_rdata;
    }

    std::string name() const override { return "pll_logic, Verilated"; }

    // a3 and b are read from the model's state, since public signals made the model's destructor
    // deadlock in Verilator 5.046. a3 is 19 bits wide and sign-extended here, and b is the modulator's
    // output as divider_domain connects it.
    std::optional<ModulatorSample> modulator() const override {
        const auto* root = top_->rootp;
        const uint32_t a3 = root->pll_logic__DOT__divider_logic__DOT__core__DOT__a3;
        return ModulatorSample{static_cast<int32_t>(a3 << 13) >> 13,
                               root->pll_logic__DOT__divider_logic__DOT__b != 0};
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace pllmodel

#else

namespace pllmodel {

std::unique_ptr<Logic> make_verilated_logic() { return nullptr; }

}  // namespace pllmodel

#endif
