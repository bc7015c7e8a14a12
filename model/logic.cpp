#include "model.hpp"

#include "Vhcg_ctrl.h"
#include "verilated.h"

#include <deque>

namespace model {

// the logic leaves reset on the second rising edge after rst_n rises, and a write
// before then is lost
constexpr int release_edges = 2;

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Vhcg_ctrl(context_.get(), "hcg_ctrl"))
    {
        top_->ref_clk = 0;
        top_->rst_n = 0;
        top_->reg_write = 0;
        top_->eval();
    }

    ~VerilatedLogic() override { top_->final(); }

    // register writes take one rising edge each, in order
    void rising(const LogicInputs& in) override
    {
        apply(in);
        released_ = in.rst_n ? released_ + 1 : 0;
        if (!writes_.empty() && released_ > release_edges) {
            top_->reg_write = 1;
            top_->reg_address = writes_.front().first;
            top_->reg_write_data = writes_.front().second;
            writes_.pop_front();
        } else {
            top_->reg_write = 0;
        }
        top_->ref_clk = 1;
        top_->eval();
        top_->reg_write = 0;
    }

    void falling(const LogicInputs& in) override
    {
        apply(in);
        top_->ref_clk = 0;
        top_->eval();
    }

    void write_register(int address, int data) override
    {
        writes_.emplace_back(address & 0xf, data & 0xffff);
    }

    // the read port is combinational, so no clock edge is needed
    int read_register(int address) override
    {
        top_->reg_address = address & 0xf;
        top_->eval();
        return top_->reg_read_data;
    }

    LogicOutputs outputs() const override
    {
        LogicOutputs out;
        out.fine = top_->fine;
        out.band = top_->band;
        out.ilfd_code = top_->ilfd_code;
        out.n = top_->n;
        out.sync = top_->sync;
        out.dco_en = top_->dco_en;
        out.dcc_code = top_->dcc_code;
        out.det_chop = top_->det_chop;
        out.locked = top_->locked;
        out.cal_fail = top_->cal_fail;
        out.state = top_->state;
        out.dtc_code = top_->dtc_code;
        return out;
    }

private:
    void apply(const LogicInputs& in)
    {
        top_->rst_n = in.rst_n;
        top_->q = in.q;
        top_->in1 = in.in1;
        top_->in2 = in.in2;
        top_->divq_i = in.divq_i;
        top_->divq_q = in.divq_q;
        top_->cmp_q = in.cmp_q;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhcg_ctrl> top_;
    std::deque<std::pair<int, int>> writes_;
    int released_ = 0;
};

std::unique_ptr<Logic> verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}

// entry point of a logic library built at run time
extern "C" model::Logic* hcg_model_logic()
{
    return new model::VerilatedLogic();
}
