// ============================================================================================
// pipe_bus.h: register bus over a pair of line pipes
// ============================================================================================
#pragma once

#include <string>

#include "register_bus.h"

// Each transfer is one request line and one reply line:
//   read 0x08            ->  ok 0x00000116     or  error 0x00000000
//   write 0x04 0x10      ->  ok 0x00000000     or  error 0x00000000
//   wait 4               ->  ok 0x00000000
// "error" is the slave's error response; any other reply breaks the link.
class PipeBus : public RegisterBus {
public:
    PipeBus(int in_fd, int out_fd);

    bool read(uint32_t address, uint32_t &value) override;
    bool write(uint32_t address, uint32_t value) override;
    void wait(unsigned cycles) override;

private:
    bool transfer(const std::string &request, uint32_t &data);
    void send(const std::string &line);
    std::string receive();

    int in_fd_;
    int out_fd_;
    std::string pending_;
};

// a reply line's data, and false for "error"; throws BusError on anything else
bool parse_reply(const std::string &line, uint32_t &data);
