// ============================================================================================
// pipe_bus.cpp: register bus over a pair of line pipes
// ============================================================================================
#include "pipe_bus.h"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <unistd.h>

PipeBus::PipeBus(int in_fd, int out_fd) : in_fd_(in_fd), out_fd_(out_fd) {}

bool PipeBus::read(uint32_t address, uint32_t &value)
{
    char request[32];
    std::snprintf(request, sizeof request, "read 0x%02x", address);
    return transfer(request, value);
}

bool PipeBus::write(uint32_t address, uint32_t value)
{
    char request[48];
    std::snprintf(request, sizeof request, "write 0x%02x 0x%08x", address, value);
    uint32_t data = 0;
    return transfer(request, data);
}

void PipeBus::wait(unsigned cycles)
{
    uint32_t data = 0;
    if (!transfer("wait " + std::to_string(cycles), data))
        throw BusError("wait answered with an error response");
}

bool PipeBus::transfer(const std::string &request, uint32_t &data)
{
    send(request + "\n");
    const std::string reply = receive();
    try {
        return parse_reply(reply, data);
    } catch (const BusError &error) {
        throw BusError(std::string(error.what()) + " (request '" + request + "')");
    }
}

void PipeBus::send(const std::string &line)
{
    const char *p = line.data();
    size_t left = line.size();
    while (left > 0) {
        const ssize_t n = ::write(out_fd_, p, left);
        if (n < 0 && errno == EINTR)
            continue;
        if (n <= 0)
            throw BusError(std::string("bus request not sent: ") + std::strerror(errno));
        p += n;
        left -= static_cast<size_t>(n);
    }
}

std::string PipeBus::receive()
{
    for (;;) {
        const size_t end = pending_.find('\n');
        if (end != std::string::npos) {
            std::string line = pending_.substr(0, end);
            pending_.erase(0, end + 1);
            return line;
        }
        char buffer[256];
        const ssize_t n = ::read(in_fd_, buffer, sizeof buffer);
        if (n < 0 && errno == EINTR)
            continue;
        if (n < 0)
            throw BusError(std::string("bus reply not read: ") + std::strerror(errno));
        if (n == 0)
            throw BusError("bus closed before its reply");
        pending_.append(buffer, static_cast<size_t>(n));
    }
}

// ---- reply lines ---------------------------------------------------------------------------
bool parse_reply(const std::string &line, uint32_t &data)
{
    bool refused;
    std::string rest;
    if (line.rfind("ok 0x", 0) == 0) {
        refused = false;
        rest = line.substr(5);
    } else if (line.rfind("error 0x", 0) == 0) {
        refused = true;
        rest = line.substr(8);
    } else {
        throw BusError("garbled bus reply '" + line + "'");
    }

    if (rest.empty() || rest.size() > 8)
        throw BusError("garbled bus reply '" + line + "'");
    uint32_t value = 0;
    for (char c : rest) {
        unsigned digit;
        if (c >= '0' && c <= '9')
            digit = static_cast<unsigned>(c - '0');
        else if (c >= 'a' && c <= 'f')
            digit = static_cast<unsigned>(c - 'a' + 10);
        else if (c >= 'A' && c <= 'F')
            digit = static_cast<unsigned>(c - 'A' + 10);
        else
            throw BusError("garbled bus reply '" + line + "'");
        value = value << 4 | digit;
    }
    data = value;
    return !refused;
}
