#include <memory>

#include "Vdorsap_model.h"
#include "verilated.h"

// The clock is driven from here rather than by a delay in the model, because
// Verilator's timing scheduler costs more than the model on every edge.
int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto model = std::make_unique<Vdorsap_model>(context.get());

    model->clk = 0;
    model->rst_n = 0;
    model->eval();

    // reset released after the fourth rising edge, before the next fall
    for (long edge = 1; !context->gotFinish(); edge++) {
        model->clk = !model->clk;
        model->eval();
        if (edge == 7) {
            model->rst_n = 1;
            model->eval();
        }
    }

    model->final();
    return 0;
}
