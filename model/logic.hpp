// Verilated control logic
#pragma once

#include "loop.hpp"

#include <memory>

class VerilatedContext;
class Vbacrys_ctrl;

class LogicController : public Controller {
public:
    LogicController();
    ~LogicController() override;

    void reset(bool asserted, const ControlInputs& inputs) override;
    void clock(bool level, const ControlInputs& inputs) override;
    void reference(bool level, const ControlInputs& inputs) override;
    ControlOutputs outputs() const override;

private:
    void drive(const ControlInputs& inputs);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbacrys_ctrl> top_;
};
