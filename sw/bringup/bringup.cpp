// ============================================================================================
// bringup.cpp: loop reset, lock at 4.0 GHz, steps to 2.5 GHz and back
// ============================================================================================
#include <cstddef>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "adpll_regs.h"
#include "pipe_bus.h"

namespace {

// ---- register map --------------------------------------------------------------------------
constexpr uint32_t CTRL      = offsetof(adpll_regs_t, CTRL);
constexpr uint32_t N         = offsetof(adpll_regs_t, N);
constexpr uint32_t STATUS    = offsetof(adpll_regs_t, STATUS);
constexpr uint32_t BAND      = offsetof(adpll_regs_t, BAND);
constexpr uint32_t FINE      = offsetof(adpll_regs_t, FINE);
constexpr uint32_t LOCK_TIME = offsetof(adpll_regs_t, LOCK_TIME);

constexpr unsigned STATE_LOCKED = 6;
constexpr double   REF_CYCLE_US = 0.004;
constexpr double   REF_GHZ      = 0.25;
const char *const  STATE_NAMES[] = {"START", "BAND",    "TDC_NORM", "DCO_NORM",
                                    "ALIGN", "ACQUIRE", "LOCKED",   "FAIL"};

unsigned field(uint32_t value, uint32_t mask, unsigned position)
{
    return (value & mask) >> position;
}

unsigned state_of(uint32_t status)
{
    return field(status, ADPLL_REGS__STATUS__STATE_bm, ADPLL_REGS__STATUS__STATE_bp);
}

bool lock_of(uint32_t status)
{
    return status & ADPLL_REGS__STATUS__LOCK_bm;
}

std::string ratio(uint32_t n)
{
    char text[48];
    std::snprintf(text, sizeof text, "N = %u (%.2f GHz)", n, n * REF_GHZ);
    return text;
}

std::string describe(uint32_t status)
{
    char text[96];
    const unsigned state = state_of(status);
    std::snprintf(text, sizeof text, "STATUS 0x%03x, state %s", status,
                  state < 8 ? STATE_NAMES[state] : "unknown");
    return text;
}

// ---- options -------------------------------------------------------------------------------
struct Options {
    int      bus_in    = -1;
    int      bus_out   = -1;
    unsigned polls     = 250;
    unsigned poll_wait = 4;
    uint32_t lock_n    = 16;
    uint32_t step_n    = 10;
};

bool to_unsigned(const char *text, unsigned long &value)
{
    if (text == nullptr || *text < '0' || *text > '9')
        return false;
    char *end = nullptr;
    value = std::strtoul(text, &end, 10);
    return *end == '\0' && value <= 0xFFFFFFFFul;
}

bool to_fds(const char *text, Options &options)
{
    unsigned long in = 0, out = 0;
    const std::string both = text ? text : "";
    const size_t comma = both.find(',');
    if (comma == std::string::npos)
        return false;
    if (!to_unsigned(both.substr(0, comma).c_str(), in)
        || !to_unsigned(both.substr(comma + 1).c_str(), out))
        return false;
    options.bus_in = static_cast<int>(in);
    options.bus_out = static_cast<int>(out);
    return in <= 1024 && out <= 1024;
}

const char USAGE[] =
    "usage: bringup --bus-fds IN,OUT [--polls COUNT] [--poll-wait CYCLES] [--step-n N]\n"
    "  --bus-fds    file descriptors of the register bus's replies and requests\n"
    "  --polls      STATUS reads allowed for each lock (250)\n"
    "  --poll-wait  reference cycles between two STATUS reads (4)\n"
    "  --step-n     divide ratio of the step down (10, 2.5 GHz)\n";

bool parse_options(int argc, char **argv, Options &options)
{
    bool have_bus = false;
    for (int i = 1; i < argc; ++i) {
        const std::string name = argv[i];
        const char *value = i + 1 < argc ? argv[i + 1] : nullptr;
        unsigned long number = 0;
        if (name == "--bus-fds") {
            if (!to_fds(value, options))
                return false;
            have_bus = true;
        } else if (name == "--polls" && to_unsigned(value, number) && number > 0) {
            options.polls = static_cast<unsigned>(number);
        } else if (name == "--poll-wait" && to_unsigned(value, number)) {
            options.poll_wait = static_cast<unsigned>(number);
        } else if (name == "--step-n" && to_unsigned(value, number)) {
            options.step_n = static_cast<uint32_t>(number);
        } else {
            return false;
        }
        ++i;
    }
    return have_bus;
}

// ---- the routine ---------------------------------------------------------------------------
class Failure : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Bringup {
public:
    Bringup(RegisterBus &bus, const Options &options) : bus_(bus), options_(options) {}

    void run()
    {
        step_ = "reset";
        write(STATUS, ADPLL_REGS__STATUS__LOL_bm | ADPLL_REGS__STATUS__REFUSED_bm, "STATUS");
        write_n(options_.lock_n);
        write(CTRL, ADPLL_REGS__CTRL__ENABLE_bm | ADPLL_REGS__CTRL__SOFT_RESET_bm, "CTRL");
        left_lock();

        step_ = "lock at " + ratio(options_.lock_n);
        const unsigned lock = wait_lock();

        step_ = "step to " + ratio(options_.step_n);
        write_n(options_.step_n);
        left_lock();
        const unsigned down = wait_lock();

        step_ = "step back to " + ratio(options_.lock_n);
        write_n(options_.lock_n);
        left_lock();
        const unsigned up = wait_lock();

        print("lock_time", lock);
        print("relock_down", down);
        print("relock_up", up);
    }

    const std::string &step() const { return step_; }

private:
    [[noreturn]] void fail(const std::string &what) { throw Failure(what); }

    uint32_t read(uint32_t address, const char *name)
    {
        uint32_t value = 0;
        if (!bus_.read(address, value))
            fail(std::string("read of ") + name + " refused (error response)");
        return value;
    }

    void write(uint32_t address, uint32_t value, const char *name)
    {
        if (!bus_.write(address, value)) {
            char text[64];
            std::snprintf(text, sizeof text, "write of 0x%x to %s refused (error response)",
                          value, name);
            fail(text);
        }
    }

    // A refused N write ends the routine whether the bus or STATUS.refused reports it.
    void write_n(uint32_t n)
    {
        const bool accepted = bus_.write(N, n);
        const uint32_t status = read(STATUS, "STATUS");
        const bool flagged = status & ADPLL_REGS__STATUS__REFUSED_bm;
        if (!accepted || flagged)
            fail("write of N = " + std::to_string(n) + " refused ("
                 + (accepted ? "no error response" : "error response") + ", STATUS.refused "
                 + (flagged ? "set" : "clear") + ")");
        const uint32_t in_force = read(N, "N");
        if (field(in_force, ADPLL_REGS__N__N_bm, ADPLL_REGS__N__N_bp) != n)
            fail("N reads " + std::to_string(in_force) + " after a write of " + std::to_string(n));
    }

    // Lock must fall after a restart, so that an old lock is never taken for the new one.
    void left_lock()
    {
        const uint32_t status = read(STATUS, "STATUS");
        if (lock_of(status) || state_of(status) == STATE_LOCKED)
            fail("the loop did not leave lock after the write (" + describe(status) + ")");
    }

    unsigned wait_lock()
    {
        uint32_t status = 0;
        for (unsigned poll = 1; poll <= options_.polls; ++poll) {
            bus_.wait(options_.poll_wait);
            status = read(STATUS, "STATUS");
            if (status & ADPLL_REGS__STATUS__CAL_FAIL_bm)
                fail("calibration failed (" + describe(status) + ")");
            const bool oe = status & ADPLL_REGS__STATUS__OE_bm;
            if (lock_of(status) && oe && state_of(status) == STATE_LOCKED) {
                const unsigned cycles = field(read(LOCK_TIME, "LOCK_TIME"),
                                              ADPLL_REGS__LOCK_TIME__CYCLES_bm,
                                              ADPLL_REGS__LOCK_TIME__CYCLES_bp);
                const unsigned band = read(BAND, "BAND");
                const unsigned fine = read(FINE, "FINE");
                std::printf("%s: locked after %u polls, band %u, fine code %u\n", step_.c_str(),
                            poll, band, fine);
                if (cycles == 0 || cycles == ADPLL_REGS__LOCK_TIME__CYCLES_bm)
                    fail("LOCK_TIME reads " + std::to_string(cycles) + " in lock");
                return cycles;
            }
        }
        fail("no lock within " + std::to_string(options_.polls) + " polls "
             + std::to_string(options_.poll_wait) + " reference cycles apart ("
             + describe(status) + ")");
    }

    static void print(const char *name, unsigned cycles)
    {
        std::printf("%s_cycles = %u\n", name, cycles);
        std::printf("%s_us = %.3f\n", name, cycles * REF_CYCLE_US);
    }

    RegisterBus       &bus_;
    const Options     &options_;
    std::string        step_;
};

}  // namespace

int main(int argc, char **argv)
{
    Options options;
    if (!parse_options(argc, argv, options)) {
        std::fputs(USAGE, stderr);
        return 2;
    }

    PipeBus bus(options.bus_in, options.bus_out);
    Bringup routine(bus, options);
    try {
        routine.run();
    } catch (const Failure &failure) {
        std::fflush(stdout);
        std::fprintf(stderr, "bring-up FAILED at step '%s': %s\n", routine.step().c_str(),
                     failure.what());
        return 1;
    } catch (const BusError &error) {
        std::fflush(stdout);
        std::fprintf(stderr, "bring-up FAILED at step '%s': register bus: %s\n",
                     routine.step().c_str(), error.what());
        return 1;
    }
    std::puts("bring-up PASSED");
    return 0;
}
