// ============================================================================================
// register_bus.h: register access of the bring-up routine
// ============================================================================================
#pragma once

#include <cstdint>
#include <stdexcept>

// The link to the registers broke or answered out of protocol. A transfer that the slave
// refuses is no BusError: read and write return false for it.
class BusError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class RegisterBus {
public:
    virtual ~RegisterBus() = default;

    // false when the transfer ends with the slave's error response (pslverr)
    virtual bool read(uint32_t address, uint32_t &value) = 0;
    virtual bool write(uint32_t address, uint32_t value) = 0;

    // let this many reference cycles pass
    virtual void wait(unsigned cycles) = 0;
};
