// child processes
#include "util/process.hpp"

#include "util/error.hpp"

#include <cstdio>
#include <sys/wait.h>

namespace rageta {

std::string exit_text(int status)
{
    if (status == -1)
        return "not started";
    if (WIFEXITED(status))
        return "exit status " + std::to_string(WEXITSTATUS(status));
    if (WIFSIGNALED(status))
        return "killed by signal " + std::to_string(WTERMSIG(status));
    return "wait status " + std::to_string(status);
}

// Run a shell command and return what it printed; any failure throws with
// the exit status and the output
std::string command_output(const std::string& command)
{
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe)
        throw Error("cannot run: " + command);
    std::string output;
    char buffer[4096];
    size_t size;
    while ((size = std::fread(buffer, 1, sizeof(buffer), pipe)) > 0)
        output.append(buffer, size);
    int status = ::pclose(pipe);
    if (status != 0)
        throw Error("command failed (" + exit_text(status) + "): " + command + (output.empty() ? "" : "\n" + output));
    return output;
}

}
