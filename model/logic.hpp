// Verilated control logic
#pragma once

#include "loop.hpp"

#include <deque>
#include <memory>
#include <utility>

class VerilatedContext;
class Vbacrys_ctrl;

// Register addresses and control bits
namespace regs {
const int control = 0x00;
const int status = 0x04;
const int enable = 1 << 0;
const int keep_gate = 1 << 1;
}  // namespace regs

class LogicController : public Controller {
public:
    LogicController();
    ~LogicController() override;

    void reset(bool asserted, const ControlInputs& inputs) override;
    void clock(bool level, const ControlInputs& inputs) override;
    void reference(bool level, const ControlInputs& inputs) override;
    ControlOutputs outputs() const override;

    // Queue a register write; it is made over the next clk cycles
    void write(int address, int data) { writes_.emplace_back(address, data); }
    bool writing() const { return !writes_.empty(); }

private:
    void drive(const ControlInputs& inputs);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbacrys_ctrl> top_;
    std::deque<std::pair<int, int>> writes_;
    int access_ = 0;
};
