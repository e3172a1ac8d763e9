// C interface to the Verilated pll_ctrl
#include <cstdint>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace {

struct Harness {
    VerilatedContext context;
    Vpll_ctrl* top;
};

uint64_t pack(const Vpll_ctrl* top) {
    return static_cast<uint64_t>(top->rdata)
           | static_cast<uint64_t>(top->cal_fail) << 16
           | static_cast<uint64_t>(top->lol) << 17
           | static_cast<uint64_t>(top->lock) << 18
           | static_cast<uint64_t>(top->kick) << 19
           | static_cast<uint64_t>(top->dac_bypass) << 21
           | static_cast<uint64_t>(top->dac) << 22
           | static_cast<uint64_t>(top->mode) << 30
           | static_cast<uint64_t>(top->bank) << 31
           | static_cast<uint64_t>(top->band) << 34;
}

}  // namespace

extern "C" {

void* pll_create() {
    Harness* harness = new Harness;
    harness->top = new Vpll_ctrl(&harness->context);
    Vpll_ctrl* top = harness->top;
    top->clk_logic = 0;
    top->rst_n = 1;
    top->dec_pair = 1;
    top->fb = 0;
    top->addr = 0;
    top->wdata = 0;
    top->we = 0;
    top->eval();
    return harness;
}

void pll_destroy(void* handle) {
    Harness* harness = static_cast<Harness*>(handle);
    harness->top->final();
    delete harness->top;
    delete harness;
}

// Toggle fb, then give one rising and one falling edge of clk_logic.
uint64_t pll_step(void* handle, int dec_pair, int fb_edges, int we, int addr, int wdata) {
    Vpll_ctrl* top = static_cast<Harness*>(handle)->top;
    top->dec_pair = dec_pair & 3;
    top->we = we & 1;
    top->addr = addr & 15;
    top->wdata = wdata & 0xffff;
    for (int edge = 0; edge < fb_edges; edge++) {
        top->fb = 1;
        top->eval();
        top->fb = 0;
        top->eval();
    }
    top->clk_logic = 1;
    top->eval();
    uint64_t word = pack(top);
    top->clk_logic = 0;
    top->eval();
    return word;
}

void pll_reset(void* handle, int level) {
    Vpll_ctrl* top = static_cast<Harness*>(handle)->top;
    top->rst_n = level & 1;
    top->eval();
}

}
