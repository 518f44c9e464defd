// Verilated control logic
#include "logic.hpp"

#include "Vbacrys_ctrl.h"
#include "verilated.h"

LogicController::LogicController()
    : context_(new VerilatedContext), top_(new Vbacrys_ctrl(context_.get(), "bacrys_ctrl"))
{
    top_->clk = 0;
    top_->ref_clk = 0;
    top_->rst_n = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    top_->eval();
}

LogicController::~LogicController() { top_->final(); }

void LogicController::drive(const ControlInputs& inputs)
{
    top_->lock = inputs.lock;
    top_->miss = inputs.miss;
    top_->late = inputs.late;
}

void LogicController::reset(bool asserted, const ControlInputs& inputs)
{
    drive(inputs);
    top_->rst_n = !asserted;
    top_->eval();
}

void LogicController::clock(bool level, const ControlInputs& inputs)
{
    drive(inputs);
    top_->clk = level;
    top_->eval();
}

void LogicController::reference(bool level, const ControlInputs& inputs)
{
    drive(inputs);
    top_->ref_clk = level;
    top_->eval();
}

ControlOutputs LogicController::outputs() const
{
    ControlOutputs out;
    out.band = top_->band;
    out.pol = top_->pol;
    out.trim = top_->trim;
    out.qsel = top_->qsel;
    out.cp_en = top_->cp_en;
    out.park = top_->park;
    out.rearm = top_->rearm;
    out.fb_hold = top_->fb_hold;
    out.inj_en = top_->inj_en;
    out.smp_en = top_->smp_en;
    out.gate_en = top_->gate_en;
    out.locked = top_->locked;
    out.lor = top_->lor;
    out.cal_fail = top_->cal_fail;
    out.calibrated = top_->calibrated;
    return out;
}
